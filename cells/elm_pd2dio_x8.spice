* elm_pd2dio_x8: two-stage pull-down with a diode-configured second stage
* After Figure 3 of Dhong et al., "Description of low-noise pull-down circuitry": QN1 common source;
* QN2 in the diode configuration, its gate (node 4) shorted to PAD by QP2 at once and by QN4 late,
* through the odd chain I5 to I7; the level shifter QP1, QP2, QN5, QN6 takes PAD as its upper supply.
* Hand-written: this is the circuit's specification; the layout is proved equal to it by LVS.
* Device order: drain gate source body.
.subckt elm_pd2dio_x8 DN PAD NWB VDDIO VSSIO
.param w_cs=260u w_dio=10u l_ramp=3.1u

* I1, I2: node 1 follows DN
XI1P node1b DN VDDIO VDDIO sg13_hv_pmos w=4u l=0.45u ng=1
XI1N node1b DN VSSIO VSSIO sg13_hv_nmos w=2u l=0.45u ng=1
XI2P node1 node1b VDDIO VDDIO sg13_hv_pmos w=4u l=0.45u ng=1
XI2N node1 node1b VSSIO VSSIO sg13_hv_nmos w=2u l=0.45u ng=1

* I3 and R1: QN1's gate rises through about 9 kohm of rhigh, so the fall's di/dt is spread over
* several ns. rhigh falls by a quarter from -40 C to 150 C, which slows the ramp where the fast
* corners are cold and speeds it where the slow ones are hot; a wide I3P keeps its own share small.
XI3P gate1r node1b VDDIO VDDIO sg13_hv_pmos w=10u l=0.45u ng=1
XR1 gate1r gate1 VSSIO rhigh w=0.5u l={l_ramp} b=0
XI3N gate1 node1b VSSIO VSSIO sg13_hv_nmos w=4u l=0.45u ng=1

* I4: node 3 is node 1 inverted
XI4P node3 node1 VDDIO VDDIO sg13_hv_pmos w=2u l=0.45u ng=1
XI4N node3 node1 VSSIO VSSIO sg13_hv_nmos w=1u l=0.45u ng=1

* I5 to I7: node 3C follows node 1, late
XI5P node3a node3 VDDIO VDDIO sg13_hv_pmos w=0.6u l=0.45u ng=1
XI5N node3a node3 VSSIO VSSIO sg13_hv_nmos w=0.3u l=0.45u ng=1
XI6P node3b node3a VDDIO VDDIO sg13_hv_pmos w=0.6u l=0.45u ng=1
XI6N node3b node3a VSSIO VSSIO sg13_hv_nmos w=0.3u l=0.45u ng=1
XI7P node3c node3b VDDIO VDDIO sg13_hv_pmos w=0.6u l=0.45u ng=1
XI7N node3c node3b VSSIO VSSIO sg13_hv_nmos w=0.3u l=0.45u ng=1

* output stages: 5 um fingers keep each drain column within the kit's current density at iol
XQN1 PAD gate1 VSSIO VSSIO sg13_hv_nmos w={w_cs} l=0.45u ng=52
XQN2 PAD node4 VSSIO VSSIO sg13_hv_nmos w={w_dio} l=0.45u ng=2

* gate shorts of the diode configuration: QP2 at once, QN4 late
XQP2 node4 node8 PAD NWB sg13_hv_pmos w=4u l=0.45u ng=1
XQN4 PAD node3c node4 VSSIO sg13_hv_nmos w=2u l=0.45u ng=1

* level shifter on PAD: node 4 low and node 8 at PAD in high-Z
XQP1 node8 node4 PAD NWB sg13_hv_pmos w=1u l=0.45u ng=1
XQN5 node8 node1 VSSIO VSSIO sg13_hv_nmos w=2u l=0.45u ng=1
XQN6 node4 node3 VSSIO VSSIO sg13_hv_nmos w=2u l=0.45u ng=1

* hold without VDDIO: QP9 lifts node 8 with PAD, so QN9 holds node 4 low and QN10 holds QN1's gate
* low. QP9 must keep node 8 within a threshold of PAD through a 2 ns bus edge, else QP2 lifts node 4
* and QN2 conducts; QN10 drains the charge that the edge couples into gate1 through QN1's drain.
XQP9 node8 VDDIO PAD NWB sg13_hv_pmos w=2u l=0.45u ng=1
XQN9 node4 node8 VSSIO VSSIO sg13_hv_nmos w=1u l=0.45u ng=1
XQN10 gate1 node8 VSSIO VSSIO sg13_hv_nmos w=1u l=0.45u ng=1
.ends elm_pd2dio_x8
