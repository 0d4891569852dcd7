elm_pd2dio_x8: PAD leakage in high-Z over a PAD sweep
xdut dn pad nwb vddio_chip vssio_chip elm_pd2dio_x8

* package: 0.2 ohm and 5 nH from each pad to the board
rpad pad pad_pkg 0.2
lpad pad_pkg load 5n
rvddio vddio_chip vddio_pkg 0.2
lvddio vddio_pkg vddio_board 5n
rvssio vssio_chip vssio_pkg 0.2
lvssio vssio_pkg 0 5n

* board: DN held off; PAD goes 0 to 3.6 V and back as the sweep runs 0 to 7.2 V
vdn dn 0 0
vvddio vddio_board 0 {vddio}
vsweep sweep 0 0
bload load_source 0 v = 3.6 - abs(v(sweep) - 3.6)
vload load_source load 0

* Every node gets 1 Tohm to ground. With PAD near 0 V node 8 is held by leakage alone, and at -40 C
* the operating point then fails over to a transient start, whose jump reads as a false PAD current
* (0.08 uA at ls_worst). The shunts on PAD's three nodes add about 10 pA at 3.6 V.
.option rshunt=1e12

* NWB is held at max(on-chip VDDIO, PAD) by an ideal source, which stands in for elm_nwbias.
* The well's own current therefore flows in this source and not in PAD.
bnwb nwb 0 v = max(v(vddio_chip), v(pad))

.control
* One sweep carries PAD up and down, so a latch keeps its state between the two halves.
dc vsweep 0 7.2 0.01
let leg_ua = 1e6 * vecmax(abs(i(vload)))
set corner_ua = $&leg_ua
alter vvddio dc = 2.8
dc vsweep 0 7.2 0.01
let leg_ua = 1e6 * vecmax(abs(i(vload)))
set low_ua = $&leg_ua
alter vvddio dc = 0
dc vsweep 0 7.2 0.01
let off_ua = 1e6 * vecmax(abs(i(vload)))
let worst = ($corner_ua + $low_ua + abs($corner_ua - $low_ua)) / 2
let ipad_ua = (worst + off_ua + abs(worst - off_ua)) / 2
echo "ipad_ua = $&ipad_ua"
echo "ipad_corner_ua = $corner_ua"
echo "ipad_2v8_ua = $low_ua"
echo "ipad_0v_ua = $&off_ua"
.endc
.end
