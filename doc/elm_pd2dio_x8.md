# elm_pd2dio_x8: two-stage pull-down with a diode-configured stage

elm_pd2dio_x8 pulls PAD to VSSIO while DN is high and leaves PAD in high-Z while DN is low. It is
the pull-down of Figure 3 in "Description of low-noise pull-down circuitry" (Dhong et al.), without
stacked n-MOS devices, because PAD never exceeds the rating of the sg13_hv devices. Two stages share
the fall:

- QN1, an sg13_hv_nmos in common source, carries the DC sink current (iol) and the end of the fall.
  Its gate (gate1) rises through R1, about 8.3 kohm of rppd, so the fall's di/dt is spread over a
  few ns. A resistor spreads it about equally at every corner, where a weak pMOS would change its
  current by a factor of 3.3 between ss_hot and ff (1.2 um at half of VDDIO, in a design deck).
- QN2 is in the diode configuration. As soon as DN rises, QN5 pulls node 8 low, so QP2 shorts QN2's
  gate (node 4) to PAD. QN4 makes the same short later, when node 3C rises at the end of the odd
  chain I5 to I7.

QP1, QP2, QN5 and QN6 form the paper's level shifter with PAD as its upper supply. In high-Z, node 3
is high, QN6 holds node 4 low, QP1 holds node 8 at PAD and QP2 is off, so another driver can take
PAD anywhere from 0 to 3.6 V. With VDDIO at 0 V every inverter output is low and QN6 is off, so a
second hold takes over: QP9 (gate on VDDIO) lifts node 8 to PAD and QN9 (gate on node 8) holds
node 4 low. The bodies of QP1, QP2 and QP9 sit on NWB, the pull-up's well, which elm_nwbias holds
at max(VDDIO, PAD) in the slice.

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
| R1 (rppd) | 0.5/16, about 8.3 kohm | t_fall at ss_hot against undershoot at ff (3.6 V, -40 C) |
| I3 | 4 and 4 | drives R1; its nMOS turns QN1 off fast |
| I1, I2 | 4 and 2 | node 1 early enough for the node 4 lag |
| QN2 | 10/0.45, 2 fingers | bounce and node 4 lag at ff |
| QP2 | 4/0.45 | node 4 lag (at most 1 ns) against bounce |
| QN4 | 2/0.45 | the late short of node 4 to PAD |
| QP1, QN5, QN6 | 1, 2, 2 | the level shifter on PAD |
| QP9, QN9 | 0.3/5 each | hold node 4 low with VDDIO at 0 V |

The trade is between the slow and the fast corners. t_fall at 50 and 100 pF binds at ss_hot, and
undershoot and bounce bind at ff. QN1's gate ramp sets the first pair, and a wider QN2 or QP2
bounces more at ff while a narrower one engages node 4 too late. A weak pMOS in place of R1 gave
the ramp too much spread: in a design deck with the same package model, no width from 0.6 to 2 um
met t_fall at ss_hot and undershoot at ff together. The first
sizes came from the schematic at every corner of signoff/corners-full.toml. I1, QP2 and R1 were
then set again on the cell's RC extraction, where the wiring adds about 14 fF to node 4 and the
straps' resistance damps the fall. The table below is the final schematic, from

    signoff sim signoff/elm.toml pulldown dc hiz --schematic -D corners=full --corner CORNER

Each t_fall is the larger of the corner's VDDIO and 2.8 V. Rings, undershoot and bounce are the
worst over 15, 30, 50, 100 and 200 pF at the corner's VDDIO. The schematic has no strap
resistance, so its bounce at ff (0.412 V) is higher than the extracted cell's (see below).

| corner | t_fall 50 pF (ns) | t_fall 100 pF (ns) | t_fall 200 pF (ns) | rings | undershoot (V) | bounce (V) | node 4 lag (ns) | iol (mA) | hiz (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5.72 | 7.78 | 11.10 | 0 | 0.301 | 0.283 | 0.45 | 61.8 | 2.8e-05 |
| ss | 6.96 | 9.57 | 13.86 | 0 | 0.136 | 0.149 | 0.61 | 40.1 | 0.0024 |
| ff | 4.98 | 6.73 | 9.52 | 0 | 0.492 | 0.412 | 0.36 | 84.2 | 1e-06 |
| sf | 5.82 | 7.94 | 11.38 | 0 | 0.300 | 0.282 | 0.43 | 59.6 | 1.2e-05 |
| fs | 5.64 | 7.65 | 10.86 | 0 | 0.302 | 0.283 | 0.46 | 64.1 | 0.00011 |
| ss_hot | 7.19 | 9.90 | 14.38 | 0 | 0.096 | 0.123 | 0.66 | 35.0 | 0.0083 |
| tt_cold | 5.31 | 7.20 | 10.22 | 0 | 0.392 | 0.310 | 0.40 | 74.6 | 1.4e-07 |
| tt_hot | 6.49 | 8.90 | 12.83 | 0 | 0.195 | 0.209 | 0.52 | 46.5 | 0.0098 |
| ls_worst | 5.42 | 7.37 | 10.51 | 0 | 0.456 | 0.346 | 0.39 | 75.4 | 1.1e-07 |
| ff_hot | 6.11 | 8.36 | 12.00 | 0 | 0.259 | 0.292 | 0.46 | 53.2 | 0.041 |
| limit | 7.87 | 10.6 | 18.5 | 0 | 0.5 | 0.4 | 1.0 | >= 32 | 1.0 |

## Layout

| figure | value |
|---|---|
| size | 53.48 x 49.67 um (2656 um2) |
| PAD, VSSIO | Metal1 and Metal2 straps of 10.67 um along the bottom edge and above the output stage |
| output stage | QN1 and QN2 in one row inside a VSSIO p+ ring, drains down to the PAD strap |
| logic | the hv nMOS and R1 in a second VSSIO ring, the inverters' pMOS in a VDDIO NWell with its n+ ring, QP1, QP2 and QP9 in an NWell of their own tied to NWB |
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

`make test` judges the rows at tt and ss, and `make corners` at all ten corners
(`signoff run signoff/elm.toml -D corners=full`). Every row is met at every corner. The table is
that run, each t_fall the larger of its two VDDIO points and each other figure the worst over the
loads. The hiz column comes from `signoff sim signoff/elm.toml hiz -D corners=full --corner CORNER`
after the bench gained its 1 Tohm shunts.

| corner | t_fall 50 pF (ns) | t_fall 100 pF (ns) | t_fall 200 pF (ns) | rings | undershoot (V) | bounce (V) | node 4 lag (ns) | iol (mA) | hiz (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5.92 | 8.03 | 11.41 | 0 | 0.294 | 0.208 | 0.55 | 59.7 | 0.0003 |
| ss | 7.22 | 9.88 | 14.25 | 0 | 0.131 | 0.097 | 0.81 | 39.2 | 0.0026 |
| ff | 5.14 | 6.94 | 9.78 | 0 | 0.479 | 0.304 | 0.40 | 80.5 | 0.002 |
| sf | 6.02 | 8.20 | 11.71 | 0 | 0.292 | 0.190 | 0.53 | 57.8 | 0.00023 |
| fs | 5.83 | 7.89 | 11.17 | 0 | 0.294 | 0.215 | 0.59 | 61.9 | 0.0015 |
| ss_hot | 7.45 | 10.22 | 14.78 | 0 | 0.092 | 0.083 | 0.88 | 34.3 | 0.0085 |
| tt_cold | 5.49 | 7.43 | 10.51 | 0 | 0.379 | 0.211 | 0.48 | 71.8 | 0.00071 |
| tt_hot | 6.71 | 9.18 | 13.19 | 0 | 0.190 | 0.168 | 0.67 | 45.3 | 0.01 |
| ls_worst | 5.61 | 7.60 | 10.81 | 0 | 0.442 | 0.240 | 0.45 | 72.6 | 0.00022 |
| ff_hot | 6.31 | 8.61 | 12.33 | 0 | 0.253 | 0.235 | 0.57 | 51.6 | 0.041 |
| limit | 7.87 | 10.6 | 18.5 | 0 | 0.5 | 0.4 | 1.0 | >= 32 | 1.0 |

The margins are thin at the two ends of the trade: t_fall at 100 pF is 10.22 ns at ss_hot (limit
10.6 ns) and undershoot is 0.479 V at ff with 30 pF (limit 0.5 V).

### Beside the kit's pad cell

The kit's sg13g2_IOPadTriOut30mA falls in 11.8, 21.0 and 39.3 ns at 50, 100 and 200 pF on the same
package at ss (125 C, VDDIO 2.8 V). Those three figures were not measured in this repository: the
kit's cell on the project's own benches comes with the pad ring, and stands in signoff/pending
(plan:block:padring). The paper's Figure 2 row of Table 1 (100 C, 2.8 V, nominal process) gives the
limits.

| at ss, 125 C, VDDIO 2.8 V | 50 pF | 100 pF | 200 pF |
|---|---|---|---|
| elm_pd2dio_x8 (RC extraction) | 7.22 ns | 9.88 ns | 14.25 ns |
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
| DN to PAD, enable (ns) | 1.79 | 2.51 | 3.88 | 5.17 | 7.15 |
| PAD fall transition (ns) | 1.22 | 1.52 | 2.40 | 3.40 | 5.13 |

The disable delay is 0.53 ns at tt. DN's capacitance is 14 fF, and PAD's with the driver off is
0.26 pF. signoff's arcs check simulates the enable tables again; it does not simulate the disable
arc or the energy, which tests/test_char.py checks on a stand-in cell against its closed form.
Its logic check cannot judge PAD's high-Z state: the pull it uses to tell a floating output takes
PAD only to about 2 V through the cell's own 0.26 pF, so that item stands in signoff/pending with
the rows hiz_current_pd and iol in its place.

## Faults

Two faults of signoff/elm.toml remove QP2 from copies of the schematic and the layout
(tests/faults/cut_qp2.patch and cut_qp2_node4.patch). Node 4 then reaches PAD only through QN4, at
the end of the chain I5 to I7. A third, weak_i3n, narrows I3N from 4 um to 0.3 um, so QN1's gate
falls slowly once DN falls and the pull-down lets go of PAD late.

| fault | row it must fail | result in `signoff run signoff/elm.toml` |
|---|---|---|
| cut_qp2_node4 | node4 | caught: 3.93 ns at ss (limit 1 ns) |
| cut_qp2 | ring_count | not caught: 0 rings at every load at tt and ss, as with QP2 |
| weak_i3n | release | caught: 8.88 ns at ss and 5.33 ns at tt (limit 2 ns) |

cut_qp2's miss is listed in signoff/pending. QN1's gate ramp keeps the end of the fall from ringing
whether QP2 is there or not, and QP2 is off by then anyway, so no count of rings can see QP2. On the
schematic the pull-down rings 0 times in all 80 points of the ten corners, with QP2 and without it.
