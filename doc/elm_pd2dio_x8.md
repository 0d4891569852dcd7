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

| corner | t_fall 50 pF (ns) | t_fall 100 pF (ns) | t_fall 200 pF (ns) | rings | undershoot (V) | bounce (V) | node 4 lag (ns) | iol (mA) | hiz (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5.95 | 8.04 | 11.41 | 0 | 0.286 | 0.202 | 0.62 | 61.8 | 2.8e-05 |
| ss | 7.23 | 9.87 | 14.21 | 0 | 0.128 | 0.088 | 0.83 | 40.1 | 0.0024 |
| ff | 5.18 | 6.97 | 9.80 | 0 | 0.472 | 0.312 | 0.50 | 84.2 | 1e-06 |
| sf | 6.05 | 8.21 | 11.70 | 0 | 0.285 | 0.214 | 0.61 | 59.6 | 1.1e-05 |
| fs | 5.87 | 7.91 | 11.17 | 0 | 0.289 | 0.195 | 0.63 | 64.1 | 0.00011 |
| ss_hot | 7.46 | 10.21 | 14.74 | 0 | 0.090 | 0.069 | 0.90 | 35.0 | 0.0082 |
| tt_cold | 5.53 | 7.45 | 10.51 | 0 | 0.376 | 0.241 | 0.56 | 74.6 | 1.4e-07 |
| tt_hot | 6.74 | 9.19 | 13.18 | 0 | 0.185 | 0.155 | 0.71 | 46.5 | 0.0097 |
| ls_worst | 5.64 | 7.62 | 10.81 | 0 | 0.437 | 0.283 | 0.54 | 75.4 | 1.1e-07 |
| ff_hot | 6.35 | 8.65 | 12.34 | 0 | 0.245 | 0.220 | 0.63 | 53.2 | 0.04 |
| limit | 7.87 | 10.6 | 18.5 | 0 | 0.5 | 0.4 | 1.0 | >= 32 | 1.0 |

## Specification

RESULTS

## Faults

FAULTS
