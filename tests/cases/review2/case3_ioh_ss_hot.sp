review 2, case 3: does a 2 x 520 um pull-up stack source 16 mA at VOH 2.4 V at ss_hot?
* Case: the pull-up was sized at VDDIO 3.0 V, but the ioh row binds at every corner, and ss_hot
* is ss, 150 C, VDDIO 2.8 V. A reader should see ioh_ma below 16 if the case holds, and
* w_needed_um, the width of each stacked device that would give 16 mA (current scales with
* the number of fingers, so a linear scale is exact here). ioh_ma_ss repeats the point at the
* corner ss (125 C, VDDIO 3.0 V), where the plan sized the stack, and should read about 16.
* The stack stands in for one side of elm_pu3st_x8 with every stage on: two sg13_hv_pmos in
* series, 520 um each in 52 fingers of 10 um, gates at VSSIO, body on NWB held by elm_nwbias.
* Run: the kit's ngspice .spiceinit in the working folder, PDK=ihp-sg13g2, ngspice -b DECK.
.lib cornerMOShv.lib mos_ss
.include ../../../cells/elm_nwbias.spice
.temp 150

vvddio vddio 0 2.8
vpad pad 0 2.4
xnwb pad nwb vddio elm_nwbias
xqpt mid 0 vddio nwb sg13_hv_pmos w=520u l=0.45u ng=52
xqpb pad 0 mid nwb sg13_hv_pmos w=520u l=0.45u ng=52

.control
op
* Current out of the stack into PAD; elm_nwbias takes none at PAD below VDDIO.
let ioh_ma = i(vpad) * 1000
let w_needed_um = 520 * 16 / ioh_ma
echo "ioh_ma = $&ioh_ma"
echo "w_needed_um = $&w_needed_um"
* The sizing point: same process, 125 C, VDDIO 3.0 V.
option temp=125
alter vvddio dc=3.0
op
let ioh_ma_ss = i(vpad) * 1000
echo "ioh_ma_ss = $&ioh_ma_ss"
.endc
.end
