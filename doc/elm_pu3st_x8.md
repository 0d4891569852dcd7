# elm_pu3st_x8: three-stage stacked-pMOS pull-up with swing-limit mode

elm_pu3st_x8 pulls PAD to VDDIO while UPB is low and leaves PAD in high-Z while UPB is high. It is
the pull-up of Figures 7 and 8 in "Low-noise pull-up circuitry" (Dhong et al.), re-sized for the
sg13_hv devices. Each of its three stages is a stack of two sg13_hv_pmos in the floating n-well
NWB:

- The top devices QP1X, QP2X and QP3X share their gate (node A) and their drain (node 11). They turn
  on as soon as the stage drives.
- The bottom devices QP1, QP2 and QP3 connect node 11 to PAD and turn on in sequence. Stage 1 starts
  at once, stage 2 after the chain's delay2 and stage 3 after delay4. Each bottom gate falls through
  its own rhigh ramp (RG1 to RG3), so that PAD's slew is set by the ramp and the bottom device's
  Miller charge rather than by the package. All three gates rise at once when UPB rises, which is
  what the release figure times.

In swing-limit mode (SL high), QP1Y shorts node A to node 11 while the stage drives, so the top
devices form a diode and PAD stops near VDDIO - abs(Vtp). The nMOS that would pull node A low is
cut off by SL, and the bottom gates fall at once through XG1F to XG3F without their ramps, because a
PAD that stops a threshold below VDDIO cannot overshoot. The keeper QNK draws a fixed current from
node 11 in this mode, so that the diode keeps a threshold's drop under a light load (review R3).

The gate drivers sit on VPG, an internal rail, so that no stack device turns on when another driver
takes PAD above VDDIO:

- In high-Z, QPD (VDDIO to VPG, gate on PAD) and QPS (PAD to VPG, gate on VDDIO) hold VPG at
  max(VDDIO, PAD), as elm_nwbias holds NWB. Every stack gate is then at VPG. QPM holds node 11 at
  VDDIO while PAD is low, and QPN holds it at PAD once PAD is a threshold above VDDIO, or whenever
  VDDIO is at 0 V.
- While the stage drives, QPV ties VPG to VDDIO. Its gate (tieb) falls with drive and rises only
  once delay6 has fallen after a release, so the charge that turns the stack off comes from VDDIO
  and not from VPG's own capacitance (round 4 of the design review, S3). In high-Z, tieb sits at
  VPG, so QPV adds no path from PAD to VDDIO.
- UPB reaches VPG through a level shifter (QN5, QN6, QP5, QP6) with gateoff at VPG in high-Z. With
  VDDIO at 0 V the shifter's inputs are both low, so QP9 (gate on VDDIO) lifts gateoff with VPG and
  QN9 holds gateon low, and XK3N holds the keeper's enable low.

The schematic, cells/elm_pu3st_x8.spice, is the specification. The PullUp3 PCell draws the layout
and takes every size from that schematic.

## Ports

| port | direction | function |
|---|---|---|
| UPB | input | low pulls PAD high; swings from VSSIO to VDDIO |
| SL | input | static mode pin: high selects swing-limit mode; held low for logic and arcs |
| PAD | inout | to the pad; VDDIO (or VDDIO - abs(Vtp) with SL high) while UPB is low, else high-Z |
| NWB | inout | the stack's floating well, held at max(VDDIO, PAD) by elm_nwbias |
| VDDIO, VSSIO | supply | the gate drivers and the output stage |

The probe nets VPG, node11, nodeA, gate1, gate2 and gate3 are labelled in the top cell, so that a
bench can reach them as v(xdut.vpg) after extraction.

## Sizing

| device | W/L (um) | set by |
|---|---|---|
| QP1X, QP2X, QP3X | 220, 440 and 1100/0.45 (1760 in all), fingers of 20 um | t_rise_sl at ss: the top devices are the swing-limit diode |
| QP1, QP2, QP3 | 100, 220 and 1000/0.45 (1320 in all), fingers of 20 um | ioh at ss_hot (VDDIO 2.8 V, 150 C), then t_rise_sl at ss, where node 11 sits a diode drop below VDDIO and the bottom devices have less drive |
| RG1, RG2, RG3 (rhigh) | 0.5/5, 0.5/2.5 and 0.5/1.5 | overshoot at ff (3.6 V, -40 C, res_bcs) against the rise's speed at ss |
| delay chain | long-channel inverters (1/1.5 and 0.5/1.5) | stage 2 about 1 ns and stage 3 about 2 ns after stage 1 at tt |
| XG1R, XG2R, XG3R | 20, 40 and 80 | release: the bottom gates rise one inverter after UPB |
| QP5, QP6, QN5, QN6 | 8, 2, 16, 8 | the shifter onto VPG flips within the release |
| QPV | 160/0.45 | carries the gates' turn-off charge from VDDIO, and holds VPG near VDDIO while PAD crosses VDDIO in high-Z |
| QPS, QPD | 80 and 4 | QPS brings VPG, and every stack gate on it, up with a 2 ns bus edge (hiz_edge) |
| QPN, QPM | 10 and 2 | node 11 follows PAD above VDDIO, and sits at VDDIO below it, in high-Z |
| QP1Y | 80 | node A follows node 11 in swing-limit mode |
| QNK | 4/1 | voh_sl_light at ff_hot |
| QP9, XT4P, XI1H, XK3N | 8, 4, 2 and 0.5 | hold the shifter, QPV's gate and the VDDIO-side nodes with VDDIO at 0 V through a bus edge |

The stack was first sized at 2 x 880 um, as the plan estimates for ioh at ss_hot, and the rest was
set on the schematic with scratch decks at every corner of signoff/corners-full.toml, each with its
resistor corner. The steps that moved the sizes, with the figures those decks printed:

- ioh at ss_hot was 17.2 mA with 880 um top and bottom. It is now 28.9 mA, because the swing-limit
  rise needed wider devices anyway.
- With every gate falling hard, PAD overshot by 0.88 V at ff with 15 pF. The rhigh ramps bring that
  to 0.26 V. rhigh's resistance is highest where it is cold, which is where overshoot binds.
- The swing-limit rise at ss took 19.2 ns with 880 um top devices and a 4 um QP1Y, because
  node A lagged node 11 and the diode formed late. A wider QP1Y, top devices of 1760 um, a bottom
  QP3 of 1000 um and gates that fall without their ramps in this mode bring it to 8.4 ns.
- With QPS at 4 um, a bus edge at VDDIO 0 V left the stack's gates 1.5 V below PAD after the edge,
  and I(PAD) was still 2.0 to 10.6 uA 20 ns after it. With QPS at 40 um the gates follow, but the edge
  coupled node 11 above PAD and the stack leaked that charge into PAD for 100 ns. A QPN that held
  node 11 at PAD throughout high-Z fixed the edge but left the top devices alone against VDDIO while
  PAD crossed VDDIO: on the extracted cell, with XT4P and the wider QPS added to its netlist,
  they leaked 4.4 uA at tt_cold and 3.8 uA at ls_worst.
  QPN now conducts only once PAD is a threshold above VDDIO (its gate is on VDDIO), and QPM holds
  node 11 at VDDIO below that, so that after an edge node 11 has only the last 0.8 V to follow.
- The keeper's enable and drive_io float with VDDIO at 0 V, and an edge coupled them up: the keeper
  drew about 2 uA from node 11, and drive_io turned QN5 on until the stage drove PAD (up to 117 pC into
  the unpowered rail at fs). XK3N, XI1H and a wider QP9 hold them. On the extracted cell the same
  edge still drove 17 mA into the unpowered VDDIO at tt, because QPV's gate lagged VPG and QPV
  joined VPG to VDDIO. XT4P lifts that gate with VPG, and QPS at 80 um brings VPG up with PAD.
- In swing-limit mode with UPB high, QP1Y joined node A to node 11, which QPN then held at PAD, so VPG
  sagged to 2.8 V through the top devices. QP1Y is now on only while the stage drives.
- The release took 2.06 ns at ss and 2.28 ns at ss_hot with the first shifter, and 1.90 ns at
  ss_hot once QP3 was 1000 um. A wider shifter and XG1R to XG3R bring it under 1 ns.

When PAD crosses VDDIO in high-Z, both QPD and QPS are nearly off, so VPG sits where leakage puts it.
A scratch deck that probes VPG in the hiz bench's sweep on the final schematic (10 mV steps, VDDIO
2.8 V, PAD from 2.8 to 3.6 V) read VPG at most 0.117 V below max(VDDIO, PAD) at tt, 0.038 V at ss
and 0.038 V at ff_hot, with I(PAD) at most 0.0075, 0.023 and 0.16 uA over that window. The committed
hiz bench prints the current, not VPG, because the fault pullup_gates_to_vdd makes VPG a port,
where it can't be probed.

The table is the final schematic, from

    signoff sim signoff/elm.toml pullup dc hiz hiz_edge --schematic -D corners=full --corner CORNER

t_rise is at 50 pF and the corner's VDDIO. Overshoot and bounce are the worst over 15, 30, 50, 100
and 200 pF. t_rise_sl, voh_sl and voh_sl_light are at VDDIO 3.3 V. hiz is the worst of the corner's
VDDIO, 2.8 V and 0 V legs, and hiz_edge the worse of the 0 V and 2.8 V legs.

| corner | t_rise 50 pF (ns) | overshoot (V) | bounce (V) | t_rise_sl (ns) | voh_sl (V) | voh_sl_light (V) | release (ns) | ioh (mA) | hiz (uA) | hiz_edge (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7.42 | 0.111 | 0.163 | 6.28 | 2.51 | 2.58 | 0.731 | 96.7 | 0.0091 | 0.0772 |
| ss | 9.72 | 0.0355 | 0.0802 | 7.99 | 2.57 | 2.66 | 0.845 | 44.8 | 0.0372 | 0.0696 |
| ff | 5.63 | 0.248 | 0.245 | 4.84 | 2.51 | 2.56 | 0.781 | 173 | 0.0094 | 0.0599 |
| sf | 7.26 | 0.123 | 0.163 | 5.83 | 2.55 | 2.61 | 0.756 | 106 | 0.0087 | 0.0569 |
| fs | 7.6 | 0.098 | 0.166 | 6.85 | 2.48 | 2.54 | 0.714 | 87.9 | 0.0098 | 0.104 |
| ss_hot | 10.7 | 0.0243 | 0.0633 | 8.07 | 2.6 | 2.7 | 0.907 | 28.9 | 0.158 | 0.197 |
| tt_cold | 7.46 | 0.118 | 0.198 | 5.91 | 2.45 | 2.5 | 0.719 | 109 | 0.0111 | 0.124 |
| tt_hot | 7.46 | 0.0954 | 0.13 | 6.82 | 2.63 | 2.71 | 0.789 | 81.6 | 0.0874 | 0.127 |
| ls_worst | 6.63 | 0.171 | 0.233 | 5.4 | 2.49 | 2.54 | 0.805 | 160 | 0.0093 | 0.0857 |
| ff_hot | 5.77 | 0.199 | 0.173 | 5.88 | 2.69 | 2.76 | 0.801 | 128 | 0.237 | 0.28 |
| limit | none | 0.5 | 0.4 | 10 | 2.0 to 2.9 | 2.0 to 2.9 | 2.0 | >= 16 | 1.0 | 1.0 |

## Layout

| figure | value |
|---|---|
| size | 80 x 103.42 um (8274 um2), the width of the slice |
| output stage | the stacks in rows of 20 um fingers across the width, top and bottom fingers sharing each Activ strip and meeting on node 11 in the diffusion between them, inside one NWell tied only to NWB, with NWB ties between the rows and a VDDIO n+ guard ring round the well |
| other NWB devices | QP1Y and QPN in a band over the top stack row, in the same well |
| PAD, VDDIO | PAD on a Metal2 to Metal5 strap along the bottom edge, VDDIO on a strap over the rings, both carried across the rows by Metal3 and Metal4 stripes; TopMetal1 and TopMetal2 are free for the slice's rails |
| logic | the hv nMOS and the rhigh ramps inside a VSSIO p+ ring, the VDDIO pMOS in a VDDIO NWell, the VPG pMOS in a well tied only to VPG, all inside one VDDIO guard ring over the stacks, routed over the devices on Metal3 tracks |
| labels | UPB, SL, PAD, NWB, VDDIO and VSSIO as pins; VPG, node11, nodeA, gate1, gate2 and gate3 as Metal1 texts |

The straps are sized for ioh (16 mA DC) at the kit's current densities. Into 2.4 V the stack
sources about 130 mA at ff_hot, eight times that figure; a load that draws so much for long is a
fault of the board, not a DC rating of the cell.

Each 20 um finger is a device of its own in the extracted netlist. With 5 um fingers the extraction
held 636 devices and one point of the pullup bench took 3.5 minutes; with 20 um fingers it holds 240
and the same point takes 73 s. signoff extracts this cell with capacitance only (parasitics = "c").
The same point on an extraction with wire resistance ("rc") took over 6 minutes. That run, at tt and
50 pF, read 0.149 V overshoot, 0.130 V bounce, 7.72 ns t_rise_sl and 1.18 ns release, against 0.165 V,
0.173 V, 7.69 ns and 0.96 ns with capacitance only. The release is 20 % slower with wire resistance,
because the bottom gates charge through their wiring. At ss_hot the rc release read 1.67 ns, inside
its 2 ns. These figures are from the layout before the stacks were re-sized to their final widths.

The PullUp3 PCell draws the cell in the KLayout library elm_drive (see the README). It takes the
stack widths from you and every other size from the schematic:

    from elm_drive.pcells import PullUp3
    cell = PullUp3(layout, w_top3="1100u", w_st3="1000u")

## Specification

Every row is measured on the extracted cell with the package of the benches: 0.2 ohm and 5 nH on
PAD, VDDIO and VSSIO, the load from the board side of PAD to board ground, and elm_nwbias holding NWB
from the on-chip PAD and VDDIO. UPB falls in 0.3 ns (80 to 20 %), and activation is UPB at half its
swing.

| row | figure | limit | loads |
|---|---|---|---|
| overshoot | the load's highest level above board VDDIO | 0.5 V | 15 to 200 pF |
| pullup_bounce | on-chip VDDIO and VSSIO against the board's, the larger, over the rise's window | 0.4 V | 15 to 200 pF |
| ioh | source current at 2.4 V on the board side, UPB low, SL low | at least 16 mA | DC |
| voh_sl, voh_sl_light | PAD with SL high and a 1 mA, then 1 uA, sink, at VDDIO 3.3 V | 2.0 to 2.9 V | DC |
| t_rise_sl | SL high: activation to the last rise of the load above VDDIO - 1.0 V, at VDDIO 3.3 V | 10 ns | 50 pF |
| hiz_current_pu | largest I(PAD) with UPB high, PAD swept 0 to 3.6 V and back at the corner's VDDIO, 2.8 V and 0 V | 1.0 uA | DC |
| hiz_edge_pu | largest I(PAD) from 20 to 200 ns after a bus edge (0 to 3.6 V in 2 ns through 25 ohm) with UPB high, at VDDIO 0 V and 2.8 V | 1.0 uA | none |
| release_pu | UPB at 50 % rising to I(PAD) below 1 mA, PAD held at VDDIO/2 through the package | 2.0 ns | 50 pF point |

`make test` judges the rows at tt and ss on the extraction. This table is that run (the worst over
the loads where a row has several):

| corner | overshoot (V) | bounce (V) | ioh (mA) | voh_sl (V) | voh_sl_light (V) | t_rise_sl (ns) | hiz (uA) | hiz_edge (uA) | release (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.159 | 0.165 | 96.7 | 2.513 | 2.577 | 6.99 | 0.044 | 0.556 | 0.61 |
| ss | 0.049 | 0.107 | 44.8 | 2.566 | 2.659 | 9.13 | 0.040 | 0.570 | 0.68 |
| limit | 0.5 | 0.4 | >= 16 | 2.0 to 2.9 | 2.0 to 2.9 | 10 | 1.0 | 1.0 | 2.0 |

The extended corners of signoff/corners-full.toml were run on the schematic only (the sizing table
above); `make corners` on the extracted cell was not run for this cell. t_rise_sl at ss is the row
with the least margin on the extraction (9.13 ns against 10 ns, 8.3 ns on the schematic).

In swing-limit mode the keeper draws a steady current from VDDIO while PAD is held high, so that the
diode stays a threshold below VDDIO under a light load. Logic and arcs hold SL at 0. signoff's logic
check cannot judge PAD in high-Z: its pull moves PAD's 0.94 pF with the driver off by a few tenths of
a volt, and the row stands in signoff/pending with the rows that stand in for it.
