* Stand-in for elm_pd2dio_x8 in a test of the hiz_edge deck: 1 pF from PAD to VSSIO, and 36 kohm
* switched on from 5 to 16 ns, ramped over 1 ns at each end, while PAD is above 3 V. On the edge it
* conducts 100 uA for the equivalent of 10 ns, 1 pC; on the ramp PAD is still below 0.06 V then.
.subckt elm_pd2dio_x8 DN PAD NWB VDDIO VSSIO
cpad PAD VSSIO 1p
bswitch PAD VSSIO i = v(PAD, VSSIO) / 36k * (v(PAD, VSSIO) > 3)
+ * min(max((time - 5n) / 1n, 0), 1) * min(max((16n - time) / 1n, 0), 1)
* the deck probes node 4
rnode4 node4 VSSIO 1k
.ends
