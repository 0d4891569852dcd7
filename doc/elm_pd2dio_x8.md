# elm_pd2dio_x8: two-stage pull-down with a diode-configured stage

elm_pd2dio_x8 pulls PAD to VSSIO while DN is high and leaves PAD in high-Z while DN is low. It is
the pull-down of Figure 3 in "Description of low-noise pull-down circuitry" (Dhong et al.), without
stacked n-MOS devices, because PAD never exceeds the rating of the sg13_hv devices. Two stages share
the fall:

- QN1, an sg13_hv_nmos in common source, carries the DC sink current (iol) and the end of the fall.
  Its gate (gate1) rises through R1, about 9.5 kohm of rhigh at 25 C, so the fall's di/dt is spread
  over a few ns. rhigh loses about a quarter of its resistance from -40 C to 150 C, so the ramp is
  slower at the cold fast corners, where undershoot binds, and faster at the hot slow ones, where
  t_fall binds. I3P is 10 um wide, so that its own resistance, which spreads much more over the
  corners, is a small share of the ramp's.
- QN2 is in the diode configuration. As soon as DN rises, QN5 pulls node 8 low, so QP2 shorts QN2's
  gate (node 4) to PAD. QN4 makes the same short later, when node 3C rises at the end of the odd
  chain I5 to I7.

QP1, QP2, QN5 and QN6 form the paper's level shifter with PAD as its upper supply. In high-Z, node 3
is high, QN6 holds node 4 low, QP1 holds node 8 at PAD and QP2 is off, so another driver can take
PAD anywhere from 0 to 3.6 V. With VDDIO at 0 V every inverter output is low and QN6 is off, so a
second hold takes over: QP9 (gate on VDDIO) lifts node 8 with PAD, QN9 (gate on node 8) holds
node 4 low and QN10 (gate on node 8) holds QN1's gate low. The hold must also last through a bus
edge. With VDDIO at 0 V, node 8 starts at 0 V, so QP2 lifts node 4 while PAD rises until QP9 has
brought node 8 up, and PAD's rise couples into QN1's gate through QN1's drain while I3N is off.
QP9 is 2 um wide for the first, and QN10 drains the second. The bodies of QP1, QP2 and QP9 sit on
NWB, the pull-up's well, which elm_nwbias holds at max(VDDIO, PAD) in the slice.

The schematic, cells/elm_pd2dio_x8.spice, is the specification. The PullDown2 PCell draws the
layout and takes every size from that schematic.

## Ports

| port | direction | function |
|---|---|---|
| DN | input | high pulls PAD low; swings from VSSIO to VDDIO |
| PAD | inout | to the pad; 0 while DN is high, else high-Z |
| NWB | inout | the pull-up's well, at max(VDDIO, PAD) |
| VDDIO, VSSIO | supply | the predrivers and the output stage |

## Sizing

| device | W/L (um) | set by |
|---|---|---|
| QN1 | 260/0.45, 52 fingers of 5 um | iol, 32 mA at VOL 0.4 V at ss_hot (VDDIO 2.8 V, 150 C); 5 um fingers keep each drain column within the kit's current density at iol |
| R1 (rhigh) | 0.5/3.1, about 9.5 kohm at 25 C | t_fall at ss_hot (res_wcs) against undershoot at ff (3.6 V, -40 C, res_bcs) |
| I3 | 10 (pMOS) and 4 (nMOS) | drives R1; its nMOS turns QN1 off fast (release) |
| I1, I2 | 4 and 2 | node 1 early enough for the node 4 lag |
| QN2 | 10/0.45, 2 fingers | bounce and node 4 lag at ff |
| QP2 | 4/0.45 | node 4 lag (at most 1 ns) against bounce |
| QN4 | 2/0.45 | the late short of node 4 to PAD |
| QP1, QN5, QN6 | 1, 2, 2 | the level shifter on PAD |
| QP9, QN9, QN10 | 2/0.45, 1/0.45, 1/0.45 | hold node 4 and QN1's gate low with VDDIO at 0 V, through a 2 ns bus edge (hiz_edge) |

The trade is between the slow and the fast corners. t_fall at 50 and 100 pF binds at ss_hot, where
the resistor corner is res_wcs, and undershoot binds at ff, where it is res_bcs. QN1's gate ramp sets
both. A wider QN2 shortens the fall and lowers the undershoot, but its turn-on then lifts on-chip
VSSIO past the bounce limit at ff and node 4 engages too late at ss_hot. In the sizing runs on the
RC extraction (the pulldown deck at ff and ss_hot, assembled as signoff assembles it), QN2 at 20 um
bounced 0.46 V at ff, and the cell with R1 in rppd (0.5/16 um) and the new hold devices read
0.515 V undershoot at ff and 10.61 ns at 100 pF at ss_hot, both over their limits once each corner
had its resistor corner. rhigh's negative temperature coefficient and the wider I3P moved both
margins to about 6 %. The first sizes
of the new devices came from the schematic at every corner of signoff/corners-full.toml, and R1,
I3P, QP9, QN9 and QN10 were then set on the cell's RC extraction. The table below is the final
schematic, from

    signoff sim signoff/elm.toml pulldown dc hiz hiz_edge --schematic -D corners=full --corner CORNER

Each t_fall is the larger of the corner's VDDIO and 2.8 V. Rings, undershoot and bounce are the
worst over 15, 30, 50, 100 and 200 pF at the corner's VDDIO. The hiz and hiz_edge columns are the
pull-down's own figures, which those benches now print as hiz.ipad_pd_ua and hiz_edge.ipad_pd_ua. The schematic has no strap resistance
and no well capacitance, so its bounce at ff is higher than the extracted cell's (see below).

| corner | t_fall 50 pF (ns) | t_fall 100 pF (ns) | t_fall 200 pF (ns) | rings | undershoot (V) | bounce (V) | node 4 lag (ns) | release (ns) | iol (mA) | hiz (uA) | hiz_edge (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6.10 | 8.25 | 11.67 | 0 | 0.266 | 0.268 | 0.48 | 0.84 | 61.8 | 5.3e-05 | 0.0056 |
| ss | 7.10 | 9.74 | 14.07 | 0 | 0.130 | 0.154 | 0.65 | 1.00 | 40.1 | 0.0024 | 0.0084 |
| ff | 5.07 | 6.85 | 9.66 | 0 | 0.476 | 0.394 | 0.38 | 0.79 | 84.2 | 2.6e-05 | 0.0057 |
| sf | 6.24 | 8.46 | 12.02 | 0 | 0.261 | 0.254 | 0.46 | 0.84 | 59.6 | 3.6e-05 | 0.0063 |
| fs | 5.98 | 8.06 | 11.38 | 0 | 0.271 | 0.278 | 0.48 | 0.86 | 64.1 | 9.7e-05 | 0.016 |
| ss_hot | 7.08 | 9.77 | 14.23 | 0 | 0.100 | 0.120 | 0.69 | 1.07 | 35.0 | 0.0083 | 0.016 |
| tt_cold | 6.19 | 8.27 | 11.55 | 0 | 0.305 | 0.301 | 0.43 | 0.81 | 74.6 | 2.5e-05 | 0.0063 |
| tt_hot | 6.05 | 8.36 | 12.17 | 0 | 0.225 | 0.217 | 0.55 | 0.93 | 46.5 | 0.0098 | 0.02 |
| ls_worst | 6.35 | 8.50 | 11.91 | 0 | 0.355 | 0.336 | 0.39 | 0.81 | 75.4 | 2.5e-05 | 0.006 |
| ff_hot | 5.07 | 7.06 | 10.38 | 0 | 0.377 | 0.266 | 0.48 | 0.87 | 53.2 | 0.041 | 0.058 |
| limit | 7.87 | 10.6 | 18.5 | 0 | 0.5 | 0.4 | 1.0 | 2.0 | >= 32 | 1.0 | 1.0 |

## Layout

| figure | value |
|---|---|
| size | 50.95 x 55.67 um (2836 um2) |
| PAD, VSSIO | Metal1 and Metal2 straps of 10.67 um along the bottom edge and above the output stage |
| output stage | QN1 and QN2 in one row inside a VSSIO p+ ring, drains down to the PAD strap |
| logic | the hv nMOS and R1 (rhigh: pSD and nSD over the same poly) in a second VSSIO ring, the inverters' pMOS in a VDDIO NWell with its n+ ring, QP1, QP2 and QP9 in an NWell of their own tied to NWB |
| labels | DN, PAD, NWB, VDDIO and VSSIO as pins; node4 on Metal1, so that a bench can probe v(xdut.node4) after extraction |

The straps carry iol (32 mA) within the kit's Maximum Current Densities (SG13G2 Process
Specification, section 2.15): 1 mA/um on Metal1 and 2 mA/um on Metal2. The 100 to 200 mA peaks of a
fall last a few ns, and the kit gives no limit for them. signoff extracts this cell with wire
resistance (parasitics = "rc"), because the straps' resistance damps the fall.

The PullDown2 PCell draws the cell in the KLayout library elm_drive (see the README). It takes the
widths of QN1 and QN2 from you and every other size from the schematic:

    from elm_drive.pcells import PullDown2
    cell = PullDown2(layout, w_cs="260u", w_dio="10u", stages="2")

## Specification

Every row is measured on the RC extraction, with the package of the benches: 0.2 ohm and 5 nH on
PAD, VDDIO and VSSIO, the load from the board side of PAD to board ground, and NWB held at
max(VDDIO, PAD) by an ideal source in place of elm_nwbias. DN rises in 0.3 ns (20 to 80 %), and
activation is DN at half its swing.

| row | figure | limit | loads |
|---|---|---|---|
| t_fall_50p, _100p, _200p | activation to the last fall of the load below 0.4 V | 7.87, 10.6, 18.5 ns | 50, 100, 200 pF, at the corner's VDDIO and at 2.8 V |
| ring_count | rises of the load back through 0.4 V | 0 | 15 to 200 pF |
| undershoot | the load's lowest level below ground | 0.5 V | 15 to 200 pF |
| bounce | on-chip VSSIO and VDDIO against the board's, the larger | 0.4 V | 15 to 200 pF |
| node4 | activation to node 4 within 0.3 V of PAD | 1.0 ns | 50 pF |
| iol | sink current at 0.4 V on the board side | at least 32 mA | DC |
| hiz_current_pd | largest I(PAD) with DN low, PAD swept 0 to 3.6 V and back at the corner's VDDIO, 2.8 V and 0 V | 1.0 uA | DC |
| release | DN at 50 % falling to I(PAD) below 1 mA, PAD held at VDDIO/2 through the package | 2.0 ns | none (run with the 50 pF point) |
| hiz_edge | largest I(PAD) from 20 to 200 ns after a bus edge (0 to 3.6 V in 2 ns through 25 ohm) with DN low, at VDDIO 0 V and 2.8 V | 1.0 uA | none |

`make test` judges the rows at tt and ss, and `make corners` at all ten corners
(`signoff run signoff/elm.toml -D corners=full`), each with its resistor corner. Every row is met at
every corner. The table is that run, each t_fall the larger of its two VDDIO points and each other
figure the worst over the loads.

| corner | t_fall 50 pF (ns) | t_fall 100 pF (ns) | t_fall 200 pF (ns) | rings | undershoot (V) | bounce (V) | node 4 lag (ns) | release (ns) | iol (mA) | hiz (uA) | hiz_edge (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6.30 | 8.49 | 11.99 | 0 | 0.259 | 0.222 | 0.57 | 0.83 | 59.7 | 0.00025 | 0.013 |
| ss | 7.34 | 10.04 | 14.45 | 0 | 0.126 | 0.100 | 0.83 | 1.04 | 39.2 | 0.0026 | 0.015 |
| ff | 5.23 | 7.04 | 9.91 | 0 | 0.465 | 0.315 | 0.42 | 0.78 | 80.5 | 0.00022 | 0.027 |
| sf | 6.45 | 8.71 | 12.35 | 0 | 0.255 | 0.210 | 0.55 | 0.82 | 57.8 | 0.00023 | 0.0047 |
| fs | 6.17 | 8.30 | 11.69 | 0 | 0.263 | 0.224 | 0.61 | 0.84 | 61.9 | 0.00029 | 0.056 |
| ss_hot | 7.32 | 10.07 | 14.61 | 0 | 0.096 | 0.077 | 0.90 | 1.13 | 34.3 | 0.0085 | 0.023 |
| tt_cold | 6.39 | 8.52 | 11.87 | 0 | 0.298 | 0.241 | 0.49 | 0.79 | 71.9 | 0.00022 | 0.0082 |
| tt_hot | 6.25 | 8.61 | 12.49 | 0 | 0.219 | 0.153 | 0.69 | 0.93 | 45.3 | 0.01 | 0.033 |
| ls_worst | 6.56 | 8.76 | 12.24 | 0 | 0.347 | 0.255 | 0.47 | 0.79 | 72.6 | 0.00022 | 0.0047 |
| ff_hot | 5.23 | 7.27 | 10.65 | 0 | 0.369 | 0.246 | 0.57 | 0.87 | 51.6 | 0.041 | 0.082 |
| limit | 7.87 | 10.6 | 18.5 | 0 | 0.5 | 0.4 | 1.0 | 2.0 | >= 32 | 1.0 | 1.0 |

The margins at the two ends of the trade are about 6 %: t_fall at 100 pF is 10.07 ns at ss_hot
(limit 10.6 ns) and undershoot is 0.465 V at ff (limit 0.5 V). node 4's lag at ss_hot keeps 10 %.

The release is read on the package's current. Once QN1 stops conducting, the 5 nH of the package
and PAD's own capacitance ring at a few GHz with a few mA, so the figure is the first time that
I(PAD) falls below 1 mA, a sign change between two time steps included. A pull-down that turned
on again after that first fall would not be seen by this figure.

In the bus edge at VDDIO 0 V, node 4 peaks at 0.55 to 0.64 V for about 1 ns, above QN2's threshold
(0.38 V at ff_hot to 0.61 V at ls_worst, at 100 nA x W/L and 3.6 V). The well follows PAD, so the
drain junctions of QP1, QP2 and QP9 lift node 4 and node 8 alike, and QP2 conducts until QP9 has
brought node 8 up. QN2 then carries at most 0.024 pC beyond PAD's own charge (hiz_edge.charge_pd_pc, at ff_hot),
and from 20 ns on PAD draws at most 0.082 uA. The miss stands in signoff/pending
(plan:design:node4_edge).

### Beside the kit's pad cell

The kit's sg13g2_IOPadTriOut30mA falls in 11.8, 21.0 and 39.3 ns at 50, 100 and 200 pF on the same
package at ss (125 C, VDDIO 2.8 V). Those three figures were not measured in this repository: the
kit's cell on the project's own benches comes with the pad ring, and stands in signoff/pending
(plan:block:padring). The paper's Figure 2 row of Table 1 (100 C, 2.8 V, nominal process) gives the
limits.

| at ss, 125 C, VDDIO 2.8 V | 50 pF | 100 pF | 200 pF |
|---|---|---|---|
| elm_pd2dio_x8 (RC extraction) | 7.34 ns | 10.04 ns | 14.45 ns |
| sg13g2_IOPadTriOut30mA | 11.8 ns | 21.0 ns | 39.3 ns |
| Table 1, Figure 2 row | 7.87 ns | 10.6 ns | 18.5 ns |

The cell sinks about 39 mA at VOL 0.4 V at ss where the kit's cell is rated for 30 mA, so the
comparison is not one of equal strength. The study against the conventional three-stage
pull-down of the same width class (elm_pd3cs_x8) answers how much the diode configuration itself
gives.

## Timing

`elm char` characterises DN to PAD at every corner into lib/elm_drive__CORNER.lib. PAD is an inout
pin with function "0" and three_state "!DN". The grid is input slews of 0.05, 0.3 and 1.2 ns by
loads of 5, 15, 50, 100 and 200 pF. The enable arc (DN rises) runs from DN at 50 % to PAD at 50 %
of VDDIO with PAD starting at VDDIO. The disable arc (DN falls) is measured on PAD's current while
PAD is held at half its swing, so it has no load dependence. The Liberty has no package, so its
delays are shorter than the t_fall above. At tt, with a 0.3 ns slew:

| load | 5 pF | 15 pF | 50 pF | 100 pF | 200 pF |
|---|---|---|---|---|---|
| DN to PAD, enable (ns) | 1.95 | 2.73 | 4.19 | 5.56 | 7.63 |
| PAD fall transition (ns) | 1.39 | 1.67 | 2.57 | 3.60 | 5.37 |

The disable delay is 0.57 ns at tt. DN's capacitance is 14 fF, and PAD's with the driver off is
0.25 pF. The table is lib/elm_drive__tt.lib as `make corners` wrote it, with the res corner of each
corner file. signoff's arcs check simulates the enable tables again; it does not simulate the disable
arc or the energy, which tests/test_char.py checks on a stand-in cell against its closed form.
Its logic check cannot judge PAD's high-Z state: the pull it uses to tell a floating output takes
PAD only to about 2 V through the cell's own 0.25 pF, so that item stands in signoff/pending with
the rows hiz_current_pd and iol in its place.

## Faults

Two faults of signoff/elm.toml remove QP2 from copies of the schematic and the layout
(tests/faults/cut_qp2.patch and cut_qp2_node4.patch). Node 4 then reaches PAD only through QN4, at
the end of the chain I5 to I7. A third, weak_i3n, narrows I3N from 4 um to 0.3 um, so QN1's gate
falls slowly once DN falls and the pull-down lets go of PAD late.

| fault | row it must fail | result in `make corners` (every corner, RC extraction) |
|---|---|---|
| cut_qp2_node4 | node4 | caught: 2.21 to 4.24 ns, the worst at ss_hot (limit 1 ns) |
| cut_qp2 | ring_count | not caught: 0 rings at every load and corner, as with QP2 |
| weak_i3n | release | caught: 3.50 to 10.16 ns, the worst at ss_hot (limit 2 ns) |

cut_qp2's miss is listed in signoff/pending. QN1's gate ramp keeps the end of the fall from ringing
whether QP2 is there or not, and QP2 is off by then anyway, so no count of rings can see QP2. On the
schematic the pull-down rings 0 times in all 80 points of the ten corners, with QP2 and without it.

A random mutant of the schematic, QP9's gate on VSSIO in place of VDDIO, is written as a case in
tests/cases/review4/ and was run on the schematic at tt, ss, ff and ss_hot. No row tells it from the
real cell. Node 4's lag grows by 0.05 to 0.07 ns and bounce and release shrink a little, so the two
cells are not equivalent, but every figure stays within its limit. At VDDIO 0 V both gates sit at
0 V, and in high-Z QP1 already joins node 8 to PAD, so neither high-Z row can see the change. The
miss stands in signoff/pending (plan:case:qp9_gate_vssio).
