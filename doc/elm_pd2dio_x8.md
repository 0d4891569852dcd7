# elm_pd2dio_x8: two-stage pull-down with a diode-configured stage

elm_pd2dio_x8 pulls PAD to VSSIO while DN is high and leaves PAD in high-Z while DN is low. It is
the pull-down of Figure 3 in "Description of low-noise pull-down circuitry" (Dhong et al.), without
stacked n-MOS devices, because PAD never exceeds the rating of the sg13_hv devices. Two stages share
the fall:

- QN1, an sg13_hv_nmos in common source, carries the DC sink current (iol) and the end of the fall.
  Its gate (gate1) rises through R1, about 8.8 kohm of rppd, so the fall's di/dt is spread over a
  few ns. A resistor spreads it about equally at every corner, where a weak pMOS would change its
  current by a factor of about 2.5 between ss_hot and ff.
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
| QN1 | 260/0.45, 26 fingers | iol, 32 mA at VOL 0.4 V at ss_hot (VDDIO 2.8 V, 150 C) |
| R1 (rppd) | 0.5/17 | t_fall at ss_hot against undershoot at ff (3.6 V, -40 C) |
| I3 | 4 and 4 | drives R1; its nMOS turns QN1 off fast |
| QN2 | 10/0.45 | bounce and node 4 lag at ff |
| QP2 | 2/0.45 | node 4 lag (at most 1 ns) against bounce |
| QN4 | 2/0.45 | the late short of node 4 to PAD |
| QP1, QN5, QN6 | 1, 2, 2 | the level shifter on PAD |
| QP9, QN9 | 0.3/5 each | hold node 4 low with VDDIO at 0 V |

The sizes were chosen on the schematic. A wider QN2 pulls node 4 later and bounces more. QN1's own
gate drive sets the trade between t_fall and undershoot. The table below is the sizing run, at
every corner of signoff/corners-full.toml:

    signoff sim signoff/elm.toml pulldown dc hiz --schematic -D corners=full --corner CORNER

Each t_fall is the larger of the corner's VDDIO and 2.8 V. Rings, undershoot and bounce are the
worst over 15, 30, 50, 100 and 200 pF at the corner's VDDIO.

SIZING_TABLE

## Specification

RESULTS

## Faults

FAULTS
