elm_pd2dio_x8: sink current at VOL 0.4 V
xdut dn pad nwb vddio_chip vssio_chip elm_pd2dio_x8

* package: 0.2 ohm and 5 nH from each pad to the board
rpad pad pad_pkg 0.2
lpad pad_pkg load 5n
rvddio vddio_chip vddio_pkg 0.2
lvddio vddio_pkg vddio_board 5n
rvssio vssio_chip vssio_pkg 0.2
lvssio vssio_pkg 0 5n

* board: PAD held at VOL, DN high
vload load 0 0.4
vvddio vddio_board 0 {vddio}
vdn dn 0 {vddio}

* NWB is held at max(on-chip VDDIO, PAD) by an ideal source, which stands in for elm_nwbias.
bnwb nwb 0 v = max(v(vddio_chip), v(pad))

.control
op
* the source delivers a negative current while PAD sinks
let sink_ma = -1000 * i(vload)
let iol_ma = (sink_ma + abs(sink_ma)) / 2
echo "iol_ma = $&iol_ma"
.endc
.end
