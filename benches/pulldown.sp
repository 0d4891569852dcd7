elm_pd2dio_x8: PAD pulled down into a packaged load
xdut dn pad nwb vddio_chip vssio_chip elm_pd2dio_x8

* package: 0.2 ohm and 5 nH from each pad to the board
rpad pad pad_pkg 0.2
lpad pad_pkg load 5n
rvddio vddio_chip vddio_pkg 0.2
lvddio vddio_pkg vddio_board 5n
rvssio vssio_chip vssio_pkg 0.2
lvssio vssio_pkg 0 5n

* board
cload load 0 {cload}
vvddio vddio_board 0 {vddio}

* NWB is held at max(on-chip VDDIO, PAD) by an ideal source, which stands in for elm_nwbias.
bnwb nwb 0 v = max(v(vddio_chip), v(pad))

* DN rises at 1 ns, 0.3 ns from 20 to 80 %, so activation is at 1.25 ns
vdn dn 0 pwl(0 0 1n 0 1.5n {vddio})

* The load starts at VDDIO. Keep .ic without uic: the operating point then settles every other node.
.ic v(load)={vddio}

* window: 60 ns after activation up to 50 pF, 120 ns above
.param window = {cload > 50.5p ? 120n : 60n}
.csparam window_s = {window}
.tran 10p {1.25n + window} 0 50p

.control
run
set wr_singlescale
set wr_vecnames
wrdata pulldown.dat v(dn) v(load) v(pad) v(xdut.node4) v(vssio_chip) v(vddio_chip) v(vddio_board)
echo "window_s = $&window_s" > pulldown.window
.endc
.end
