* Stand-ins for elm_pd2dio_x8 and elm_pu3st_x8 in a test of the hiz_edge deck: 1 pF from PAD to VSSIO,
* and 36 kohm (pull-down) or 72 kohm (pull-up) switched on from 5 to 16 ns, ramped over 1 ns at each
* end, while PAD is above 3 V. On the edge the pull-down's conducts 100 uA for the equivalent of
* 10 ns, 1 pC, and the pull-up's half that; on the ramp PAD is still below 0.06 V then.
.subckt elm_pd2dio_x8 DN PAD NWB VDDIO VSSIO
cpad PAD VSSIO 1p
bswitch PAD VSSIO i = v(PAD, VSSIO) / 36k * (v(PAD, VSSIO) > 3)
+ * min(max((time - 5n) / 1n, 0), 1) * min(max((16n - time) / 1n, 0), 1)
* the deck probes node 4
rnode4 node4 VSSIO 1k
.ends

.subckt elm_pu3st_x8 UPB SL PAD NWB VDDIO VSSIO
cpad PAD VSSIO 1p
bswitch PAD VSSIO i = v(PAD, VSSIO) / 72k * (v(PAD, VSSIO) > 3)
+ * min(max((time - 5n) / 1n, 0), 1) * min(max((16n - time) / 1n, 0), 1)
* the deck probes VPG
rvpg vpg VSSIO 1k
.ends

* holds NWB at VDDIO and draws nothing from PAD
.subckt elm_nwbias PAD NWB VDDIO
rnwb NWB VDDIO 1meg
.ends
