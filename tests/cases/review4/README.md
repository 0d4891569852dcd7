# QP9's gate on VSSIO (design review, round 4, S7)

In elm_pd2dio_x8, QP9 lifts node 8 with PAD while VDDIO is down, so that QN9 holds node 4 low and
QN10 holds QN1's gate low. Its gate is on VDDIO. The case qp9_gate_vssio.patch moves that gate to
VSSIO in the schematic only. At VDDIO 0 V the two cells are the same circuit, because VDDIO and VSSIO
are then both at 0 V. With VDDIO up, the moved QP9 also conducts whenever PAD is high.

## Running the case

You apply the patch to a scratch copy of the project and run the same benches in the copy and in the
project, on the schematic, at tt, ss, ff and ss_hot:

```
patch -p1 < tests/cases/review4/qp9_gate_vssio.patch
signoff sim signoff/elm.toml pulldown -D corners=full --corner tt --schematic --at cload=15p,50p,200p
signoff sim signoff/elm.toml dc hiz hiz_edge -D corners=full --corner tt --schematic
```

Each pulldown point runs at the corner's VDDIO and at 2.8 V. Because `--at` gives every pulldown row
the same loads, signoff's verdicts on t_fall_50p and t_fall_100p at 200 pF do not apply. The table
takes each t_fall limit at its own load. The release figures come from the release measure that finds
a swing through zero between two samples.

## Results

Worst figure over the four corners, both VDDIO points and the loads that the row names (15, 50 and
200 pF where it names all loads):

| row | limit | real cell | QP9's gate on VSSIO | told apart |
|---|---|---|---|---|
| t_fall at 50 pF | <= 7.87 ns | 7.10 (ss, 2.8 V) | 7.10 (ss, 2.8 V) | no |
| t_fall at 200 pF | <= 18.5 ns | 14.2 (ss_hot) | 14.2 (ss_hot) | no |
| ring_count | 0 | 0 | 0 | no |
| undershoot | <= 0.5 V | 0.457 (ff, 15 pF) | 0.456 (ff, 15 pF) | no |
| bounce | <= 0.4 V | 0.394 (ff, 15 pF) | 0.346 (ff, 200 pF) | no |
| node4 | <= 1.0 ns | 0.693 (ss_hot) | 0.766 (ss_hot) | no |
| release | <= 2.0 ns | 1.07 (ss_hot) | 1.03 (ss_hot) | no |
| iol | >= 32 mA | 35.0 (ss_hot) | 35.0 (ss_hot) | no |
| hiz_current_pd | <= 1.0 uA | 0.0083 (ss_hot) | 0.0083 (ss_hot) | no |
| hiz_edge | <= 1.0 uA | 0.0158 (ss_hot) | 0.0158 (ss_hot) | no |

No row tells the patched cell from the real one, so the case is a miss of the specification. Three
of the pull-down's figures move at every corner: node4_lag grows, and bounce and release shrink.

| corner | node4_lag_ns, real / patched | bounce_v, real / patched | release_ns, real / patched |
|---|---|---|---|
| tt | 0.477 / 0.527 | 0.262 / 0.218 | 0.844 / 0.822 |
| ss | 0.645 / 0.706 | 0.148 / 0.111 | 0.996 / 0.958 |
| ff | 0.382 / 0.429 | 0.392 / 0.345 | 0.787 / 0.768 |
| ss_hot | 0.693 / 0.766 | 0.119 / 0.091 | 1.07 / 1.03 |

These are at 50 pF and the corner's VDDIO. iol is the same in both cells, and hiz and hiz_edge differ
by less than 0.002 uA. In high-Z the level shifter's QP1 already joins node 8 to PAD while node 4 is
low, and at VDDIO 0 V the moved gate sits at the same 0 V, so neither high-Z row can see QP9's gate.
While the cell drives, QN5 pulls node 8 low against QP9, and node 4 comes within 0.3 V of PAD 0.05 to
0.07 ns later.
