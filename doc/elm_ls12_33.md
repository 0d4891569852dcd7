# elm_ls12_33: level shifter from VDD to VDDIO

elm_ls12_33 takes a 1.2 V core signal A to the VDDIO domain. Y follows A and YB is its inverse,
both swinging from VSSIO to VDDIO. It is the level shifter of "Description of low-noise pull-down
circuitry" (Figure 3) in Dhong et al.: the cross-coupled sg13_hv_pmos pair QP1 and QP2 sits over
the sg13_hv_nmos pull-downs QN5 (gate A) and QN6 (gate AB, from an sg13_lv inverter on VDD), and
two hv inverters buffer the latch nodes onto Y and YB.

Unlike the kit's sg13g2_LevelUp, the cell releases its output when the core loses power. A
VDDIO-domain detector watches VDD: QD1 (sg13_hv_nmos, gate VDD) holds node DET low against a load of
six sg13_hv_pmos of 0.3/10 um in series, QD2A to QD2F, whose gates are also on VDD. When VDD falls
under a few hundred millivolts, QD1 turns off while the load turns fully on, DET rises to VDDIO and
the reset device QR1 pulls the latch node LAT low. QP1 then lifts LATB, so Y goes low and YB high.
The reset also acts when VDDIO comes up while VDD is at 0 V, but only once DET has charged through
the load. After a fast VDDIO ramp, Y and YB are both low until then, so a driver fed from YB turns
on, and during a slower ramp Y rises part way. A latch alone keeps its last state when both
pull-downs lose their gate drive, so the reset is needed in every direction. The load draws a small
static current from VDDIO whenever VDD is up, and that current is the price of the reset.

The schematic, cells/elm_ls12_33.spice, is the specification. The layout is drawn by the
LevelShifter PCell in the elm_drive KLayout library and takes every size from that schematic.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| A | input | VDD | data from the core |
| Y | output | VDDIO | A, shifted to VDDIO; low while VDD is off, once the detector has reset the latch |
| YB | output | VDDIO | not A; high while VDD is off, once the detector has reset the latch |
| VDD, VSS | supply | core | the input inverter and the detector's sense |
| VDDIO, VSSIO | supply | I/O | the latch, the output inverters and the detector |

VSS only feeds the source of the sg13_lv_nmos of the input inverter. Its body is the substrate,
which only VSSIO taps, so the cell needs no VSS tap and never shorts VSS to VSSIO in extraction.

## Layout

| figure | value |
|---|---|
| size | 23.85 x 16.23 um (387.09 um2) |
| pins | A on Metal2 on the core side, Y and YB on Metal2 on the I/O side, supplies on labelled Metal1 rails |
| wells | the hv nMOS inside one VSSIO p+ ring, the hv pMOS and the detector load in one VDDIO NWell with its n+ ring, the lv pMOS in its own VDD NWell |

The six long load devices set the width. The copy that the fault ls_no_reset draws, without the
detector and the reset, is 14.95 x 12.45 um (`elm build` on the patched copy).

## Specification

Both rows are measured on the extracted netlist. The values come from `make corners` (signoff run
signoff/elm.toml -D corners=full) and the CI corners tt and ss agree with `make test`.

| row | figure | limit | worst of ten corners |
|---|---|---|---|
| ls_hold | ls_hold.hold_v, Y's highest level 10 to 20 us after VDD falls from A high and from A low, and after VDDIO rises with VDD at 0 V | 0.3 V | 0.49 uV at ff_hot |
| ls_iq | ls_iq.iddio_ua, quiescent I(VDDIO) with VDD on, the larger of A low and A high | 1.0 uA | 0.355 uA at ls_worst |

ls_iq at each corner, in uA:

| tt | ss | ff | sf | fs | ss_hot | tt_cold | tt_hot | ls_worst | ff_hot |
|---|---|---|---|---|---|---|---|---|---|
| 0.168 | 0.091 | 0.289 | 0.177 | 0.159 | 0.065 | 0.209 | 0.130 | 0.355 | 0.177 |

The fault ls_no_reset removes QD1, the load and QR1 from the schematic and the layout of a copy.
There ls_hold reads 3.3 V at tt and 3.0 V at ss (`signoff run signoff/elm.toml`, check faults), so
the row sees a latch that keeps its state.

## Timing

`elm char` characterises the cell at every corner of signoff/corners-full.toml into
lib/elm_drive__CORNER.lib on the extracted netlist. Its grid is input slews of 0.05, 0.3 and
1.2 ns by output loads of 2, 10, 20, 50 and 100 fF, with both outputs loaded. Delays run from 50% of
VDD on A to 50% of VDDIO on the output, slews from 20% to 80%, and A is driven by a straight ramp.
The table below reads the Liberty at 0.3 ns and 20 fF, in ps.

| corner | A to Y rise | A to Y fall | A to YB rise | A to YB fall | A capacitance (fF) |
|---|---|---|---|---|---|
| tt | 432 | 976 | 528 | 976 | 15.2 |
| ss | 732 | 1748 | 971 | 1670 | 14.6 |
| ff | 301 | 631 | 326 | 664 | 16.0 |
| sf | 466 | 991 | 550 | 999 | 14.9 |
| fs | 408 | 977 | 518 | 968 | 15.5 |
| ss_hot | 717 | 1825 | 945 | 1788 | 14.5 |
| tt_cold | 390 | 850 | 475 | 844 | 15.1 |
| tt_hot | 487 | 1179 | 595 | 1199 | 15.4 |
| ls_worst | 609 | 1113 | 767 | 1035 | 15.0 |
| ff_hot | 372 | 881 | 412 | 939 | 16.2 |

The edge on which A falls is the slower one for Y, and the one on which A rises for YB. Both are
set by the 0.3 um QP1 and QP2, which must stay weak so that QN5 and QN6 can flip the latch at
ls_worst (VDD 1.08 V against VDDIO 3.6 V). Leakage is about 0.55 uW at tt in either state, almost
all of it the detector's current from VDDIO. signoff's arcs check re-simulates the tables at tt and
ss in CI and at all ten corners in `make corners`, and the Verilog model verilog/elm_ls12_33.v takes
its specify delays from the tt Liberty at 0.3 ns and 20 fF.

"elm_ls12_33 beside the kit's sg13g2_LevelUp" in doc/ compares the two cells on one bench. That
bench is a second simulation of the delays, with a 100 ps ramp and only Y loaded. At tt it gives
298 ps rise and 905 ps fall, against 293 ps and 895 ps in the Liberty at 0.05 ns and 20 fF, and its
quiescent current (168 nA) equals ls_iq.
