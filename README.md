# elm-drive

A low-noise off-chip driver cell kit for IHP SG13G2: 1.2 V core logic on sg13_lv devices and a 3.3 V
output stage on sg13_hv devices, after Dhong et al., "A low-noise TTL-compatible CMOS off-chip driver
circuit" (IBM J. Res. Develop., 1995), re-sized for this process and measured after extraction.

## Set up and test a fresh machine

    make build    # the main job: .venv, the package, then elm build --set core and --set devices into build/
    make test     # the tests, as CI runs them: build, signoff extract, elm char, pytest, signoff run whole

`make test` characterises elm_ls12_33, elm_pd2dio_x8 and elm_pu3st_x8 at all ten corners of
signoff/corners-full.toml, and signoff judges the Liberty of tt and ss. `make check` runs `elm check build` (signoff's drawn checks only).
Every corner of signoff/corners-ci.toml and corners-full.toml names the kit's MOS corner and its resistor
corner (res: wcs with slow MOS, bcs with fast, typ elsewhere), and `elm char` and `elm sim` read the same files.
`make views` copies build/lef/*.lef into lef/, build/lib/*.lib into lib/ and build/verilog/*.v into
verilog/ for commit. `make corners` runs signoff at every corner of signoff/corners-full.toml.
`make test JOBS=3` limits elm char to three ngspice runs at once.
`make levelup` compares elm_ls12_33 with the kit's sg13g2_LevelUp on the extracted netlist and writes
build/study/levelup.md, which is committed as doc/levelup.md. Each step prints its wall time, and the measured ones are kept in "Time
budget" in doc/.

The command line, once `make build` has made .venv:

    .venv/bin/elm build --set core --out build      # or --set central, --set devices, or cell names
    .venv/bin/elm check build                       # signoff run signoff/elm.toml -D out=build --only drawn
    .venv/bin/elm char --cell elm_ls12_33,elm_pd2dio_x8 --corners tt,ss --out build

`elm char` characterises a cell on the netlist that `signoff extract signoff/elm.toml` writes
(build/extracted/CELL.spice), so run that first. It writes OUT/lib/elm_drive__CORNER.lib for each
corner and OUT/verilog/CELL.v, whose specify delays come from the tt Liberty. The grid, the thresholds
and the definitions of energy and capacitance are stated at the top of every Liberty file.
A mode pin that the recipe names static, such as SL of elm_pu3st_x8, is held at its ground rail in every
run. It has no arc, and its Liberty pin gives only its capacitance.

The PCells are also a KLayout library, elm_drive, for layout by hand. Start KLayout with it as

    klayout -e -rm src/elm_drive/klayout_library.py

and PullDown2, PullUp3, LevelShifter and the device PCells (Mos, Series, Tap, GuardRing, ViaStack, Rppd, Rhigh)
appear in the library browser. PullDown2 draws elm_pd2dio_x8 with the widths of QN1 (w_cs) and QN2 (w_dio) that
you give, as SPICE values such as 200u, and every other size from cells/elm_pd2dio_x8.spice. In Python,
`PullDown2(layout, w_cs="200u", w_dio="120u", stages="2")` from `elm_drive.pcells` places the same
PCell in your layout and refuses a width outside sg13_hv_nmos's range (0.3 to 1000 um).

PullUp3 draws elm_pu3st_x8 with the stack widths that you give in place of the schematic's .params
w_top1 to w_top3 (QP1X to QP3X) and w_st1 to w_st3 (QP1 to QP3), every other size from
cells/elm_pu3st_x8.spice. Each width must be a whole number of the device's fingers (20 um in the
schematic), for example `PullUp3(layout, w_top3="1000u", w_st3="500u")`.

The stack rows fill the cell's 80 um width. QP1Y and QPN stand in the same NWB well, beside the top
row where they cost no row, else turned in a band over it; QPM joins them. The PAD and VDDIO straps lie over the
rings along the bottom and top of the stack. They carry ioh, 16 mA DC, within the kit's current
densities on Metal2 to Metal5, so TopMetal1 and TopMetal2 are free for the slice's rails. The logic
sits above in one VDDIO guard ring that shares its lower side with the stack's: the nMOS ring with
the VDDIO well beside it, and over them the VPG well, tied to VPG by a strip above and below its
rows. Its nets run on Metal3 over the devices, with Metal2 stubs and Metal4 lifts down to them.
`elm build --set core` draws the cell at 80 x 103.42 um.

`elm sim` runs one deck of benches/ at one point, on the extracted netlist (or on cells/CELL.spice
with `--schematic`), and prints its figures:

    .venv/bin/elm sim pulldown --cell elm_pd2dio_x8 --load 100p --corner slow --temp 125 --out build
    .venv/bin/elm sim pullup --cell elm_pu3st_x8 --load 50p --corner slow --temp 125 --schematic
    .venv/bin/elm sim dc --cell elm_pd2dio_x8 --corner typical --vddio 2.8 --schematic
    .venv/bin/elm sim hiz_edge --cell elm_pd2dio_x8 --corner ff_hot --out build

The corner is slow, typical or fast (ss, tt, ff) or any corner of signoff/corners-full.toml, which
gives VDD, VDDIO, the temperature and the resistor corner; `--temp` and `--vddio` override the first
three. The load needs its unit (100p). Each run has its own folder under OUT/sim/. The pulldown bench
also writes OUT/sim/NAME.png, with the load, PAD, on-chip VSSIO and node 4 against time, and then
lets go of PAD held at VDDIO/2 for the release figure. The pullup bench does the same for
elm_pu3st_x8 with UPB falling, runs the rise again with SL high, and plots the load, PAD, on-chip
VDDIO, VPG and NWB. The hiz_edge bench drives PAD 0 to 3.6 V in 2 ns through 25 ohm with the driver
off, at VDDIO 0 V and 2.8 V, and its plot shows PAD, the inner nodes (node 4, or VPG and NWB) and
I(PAD) of both legs for the cell you name. The figures of all three come from the same measures
(elm_drive.sim.post) that signoff runs as the benches' post.

The benches dc, hiz and hiz_edge hold elm_pd2dio_x8 and elm_pu3st_x8, each on its own PAD and
package, and print each cell's figures apart (iol_ma and ioh_ma, ipad_pd_ua and ipad_pu_ua). hiz and
hiz_edge drive one cell's PAD at a time, so that neither cell's convergence or time steps move the
other's figures, and ipad_ua and charge_pc are the greater of the two cells. A cell other than the
one you name that has no extracted netlist yet runs on its schematic, and elm sim says so.

The pull-up's figures are measured as follows. Activation is UPB at 50 % of its swing, falling.

| figure | definition |
|---|---|
| pullup.t_rise_ns | activation to the last rise of the load above 2.4 V within the window (60 ns up to 50 pF, 120 ns above) |
| pullup.overshoot_v | highest load voltage less board VDDIO within the window, 0 if below |
| pullup.bounce_v | largest deviation of on-chip VDDIO from board VDDIO and of on-chip VSSIO from board ground within the window |
| pullup.t_rise_sl_ns | SL high: activation to the last rise of the load above board VDDIO - 1.0 V |
| pullup.release_ns | UPB at 50 % rising to I(PAD) below 1 mA, with PAD held at VDDIO/2 through the package |
| dc.ioh_ma | current sourced into PAD held at 2.4 V, UPB low and SL low |
| dc.voh_sl_v, dc.voh_sl_light_v | PAD's voltage with SL high and UPB low, sinking 1 mA and 1 uA |
| hiz.ipad_pu_ua | largest abs(I(PAD)) with UPB on VDDIO, PAD swept 0 to 3.6 V and back at the corner's VDDIO, 2.8 V and 0 V |
| hiz_edge.ipad_pu_ua | largest abs(I(PAD)) from 20 to 200 ns after the bus edge, at VDDIO 0 V and 2.8 V |

`elm compare` and `elm datasheet` are named but not built yet; each says at which step of the plan it
comes.

## Tools it needs

| tool | for |
|---|---|
| signoff | the project's sign-off: `signoff run signoff/elm.toml` judges DRC, LVS, extraction, LEF and the specification. Only its last line **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every item that failed is listed in signoff/pending, with its reason. |
| KLayout (0.30) | the kit's DRC deck; the Python package klayout draws the cells |
| Magic, Netgen | extraction and LVS, run by signoff |
| ngspice | the benches, run by signoff, and `elm char` |
| Python 3.11 | the package elm_drive; pip installs klayout, numpy, liberty-parser, matplotlib and pytest into .venv |
| matplotlib | the waveform plots of `elm sim`, drawn without a display (Agg) |
| IHP SG13G2 | the process kit, found as $PDK_ROOT/ihp-sg13g2 |

## The repository

| path | what |
|---|---|
| src/elm_drive/ | the package: kit.py (kit paths, layers, IO LEF), rules.py (rule values by kit rule name), pcells/ (device and circuit PCells), klayout_library.py (the KLayout library), catalogue.py (cells, sets, pins), schematic.py (sizes from cells/), char.py (`elm char`), sim/ngspice.py (one ngspice run), sim/waves.py (waveform measures), sim/post.py (the posts of the pulldown, pullup and hiz_edge benches), sim/bench.py (`elm sim`), views/lef.py, liberty.py and verilog.py, cli.py (`elm`), study/levelup.py (`make levelup`) |
| src/elm_drive/characterised.py | what `elm char` finds: the grids, each cell's recipe, its runs' figures and the finished cell that the Liberty writer formats |
| src/elm_drive/corners.py | the corner file and the kit's model sections of each corner, for `elm char`, `elm sim` and `make levelup` |
| src/elm_drive/pcells/library.py | the KLayout library elm_drive and its PCells, which klayout_library.py and PullDown2 register |
| cells/ | hand-written schematics, CELL.spice: each cell's specification |
| benches/ | ngspice decks that signoff runs |
| signoff/ | signoff's configurations (elm.toml, devices.toml), the specification (elm.limits.toml), corners, and pending |
| tests/ | pytest; tests/cases holds inputs the project writes, tests/fixtures files taken from elsewhere |
| lef/, lib/, verilog/ | committed LEF, Liberty and Verilog views (`make views`) |
| doc/ | elm_ls12_33.md and elm_pd2dio_x8.md (the cells' user guides), budget.md (measured times against the plan's budget), design_review.rst (every review case with its severity, its fix and the test that covers it) and levelup.md (elm_ls12_33 beside sg13g2_LevelUp, from `make levelup`) |
| .ci/run | CI: installs what it uses, then `make test` |
| build/ | what make builds (GDS, LEF, signoff's reports); never committed |
