* Stand-in for elm_pd2dio_x8 in a test of the hiz_edge deck: 1 pF from PAD to VSSIO and nothing else,
* so the edge and the ramp each put 3.6 pC into PAD
.subckt elm_pd2dio_x8 DN PAD NWB VDDIO VSSIO
cpad PAD VSSIO 1p
* the deck probes node 4
rnode4 node4 VSSIO 1k
.ends
