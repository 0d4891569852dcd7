* Stand-ins for elm_pd2dio_x8, elm_pu3st_x8 and elm_nwbias in a test of the hiz_edge deck: 1 pF from
* each PAD to VSSIO and nothing else, so the edge and the ramp each put 3.6 pC into PAD
.subckt elm_pd2dio_x8 DN PAD NWB VDDIO VSSIO
cpad PAD VSSIO 1p
* the deck probes node 4
rnode4 node4 VSSIO 1k
.ends

.subckt elm_pu3st_x8 UPB SL PAD NWB VDDIO VSSIO
cpad PAD VSSIO 1p
* the deck probes VPG
rvpg vpg VSSIO 1k
.ends

* holds NWB at VDDIO and draws nothing from PAD
.subckt elm_nwbias PAD NWB VDDIO
rnwb NWB VDDIO 1meg
.ends
