review 2, case 2: does the high-Z pull-up conduct from PAD to VDDIO when PAD is above VDDIO?
* Case: with OE low every pull-up gate sits at VDDIO, its off level in the plan. When another
* driver takes PAD above VDDIO, the PAD-side device has its source at PAD and its gate at
* VDDIO, so it turns on once PAD - VDDIO passes |Vtp|; at VDDIO 0 V it is fully on.
* A reader should see ipad_ua_to_vddio small (the sweep that hiz.ipad_ua makes today, PAD 0 to
* VDDIO at VDDIO 2.8 V) and, if the case holds, ipad_ua_vddio_2v8 and ipad_ua_vddio_0v far
* above the 1 uA of the hiz_current row (PAD swept 0 to 3.6 V).
* The stack stands in for elm_pu3st_x8: two sg13_hv_pmos in series, 520 um each in 52 fingers,
* body on NWB held by elm_nwbias, so the well follows max(VDDIO, PAD) and no junction conducts;
* what flows is channel current.
* Run: the kit's ngspice .spiceinit in the working folder, PDK=ihp-sg13g2, ngspice -b DECK.
.lib cornerMOShv.lib mos_tt
.include ../../../cells/elm_nwbias.spice
.temp 25

vvddio vddio 0 2.8
vpad pad 0 0
xnwb pad nwb vddio elm_nwbias
xqpt mid vddio vddio nwb sg13_hv_pmos w=520u l=0.45u ng=52
xqpb pad vddio mid nwb sg13_hv_pmos w=520u l=0.45u ng=52

.control
* The outer sweep takes VDDIO to 0 V and then 2.8 V; 361 PAD points for each.
dc vpad 0 3.6 0.01 vvddio 0 2.8 2.8
let ipad = abs(i(vpad)) * 1e6
let ipad_ua_vddio_0v = vecmax(ipad[0,360])
let ipad_ua_vddio_2v8 = vecmax(ipad[361,721])
* PAD 0 to 2.8 V at VDDIO 2.8 V: points 361 to 641.
let ipad_ua_to_vddio = vecmax(ipad[361,641])
echo "ipad_ua_to_vddio = $&ipad_ua_to_vddio"
echo "ipad_ua_vddio_2v8 = $&ipad_ua_vddio_2v8"
echo "ipad_ua_vddio_0v = $&ipad_ua_vddio_0v"
.endc
.end
