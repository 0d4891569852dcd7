elm_pd2dio_x8: PAD pulled down into a packaged load, then let go against VDDIO/2
xdut dn pad nwb vddio_chip vssio_chip elm_pd2dio_x8

* package: 0.2 ohm and 5 nH from each pad to the board
rpad pad pad_pkg 0.2
lpad pad_pkg load 5n
rvddio vddio_chip vddio_pkg 0.2
lvddio vddio_pkg vddio_board 5n
rvssio vssio_chip vssio_pkg 0.2
lvssio vssio_pkg 0 5n

* board: the load, or in the release run a source that holds it at VDDIO/2
.param release = 0
cload load 0 {cload}
rhold load hold {release > 0.5 ? 1m : 1T}
vhold hold 0 {vddio / 2}
vvddio vddio_board 0 {vddio}

* NWB is held at max(on-chip VDDIO, PAD) by an ideal source, which stands in for elm_nwbias.
bnwb nwb 0 v = max(v(vddio_chip), v(pad))

* DN rises at 1 ns, 0.3 ns from 20 to 80 %, so activation is at 1.25 ns; in the release run it falls
.param dn_from = {release > 0.5 ? vddio : 0}
vdn dn 0 pwl(0 {dn_from} 1n {dn_from} 1.5n {vddio - dn_from})

* The load starts at VDDIO. Keep .ic without uic: the operating point then settles every other node.
.ic v(load)={release > 0.5 ? vddio / 2 : vddio}

* window: 60 ns after activation up to 50 pF, 120 ns above; the release run takes 30 ns
.param window = {cload > 50.5p ? 120n : 60n}
.csparam window_s = {window}

.control
set wr_singlescale
set wr_vecnames
let stop = 1.25n + window_s
tran 10p $&stop 0 50p
wrdata pulldown.dat v(dn) v(load) v(pad) v(xdut.node4) v(vssio_chip) v(vddio_chip) v(vddio_board)
echo "window_s = $&window_s" > pulldown.window

* Run the release with PAD held at VDDIO/2 through the package, DN falling
alterparam release = 1
reset
tran 10p 31.25n 0 50p
wrdata release.dat v(dn) i(lpad)
.endc
.end
