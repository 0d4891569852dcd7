* Stand-ins for elm_pd2dio_x8 in tests of the pulldown deck
* pd_current_sink: PAD sinks a constant current once DN has passed half of VDDIO, so the load's fall
* has a closed form. The sink ramps up linearly while DN goes from 50 to 100 % of its swing (0.25 ns
* at the deck's edge), which keeps L di/dt on the VSSIO lead near 0.6 V. DN and VDDIO are read against
* ground because the sink's own current moves VSSIO. Below 0.1 V the sink tapers off, so PAD settles
* at VSSIO and does not run away below ground.

.subckt pd_current_sink DN PAD NWB VDDIO VSSIO
.param isink=30m
bsink PAD VSSIO i = isink * min(max(2 * v(DN) / v(VDDIO) - 1, 0), 1) * min(max(v(PAD, VSSIO) / 0.1, 0), 1)
cpad PAD VSSIO 0.1p
* node 4 follows PAD
rnode4 PAD node4 1k
cnode4 node4 VSSIO 1f
.ends
