elm_pd2dio_x8 and elm_pu3st_x8: sink current at VOL 0.4 V, source current at VOH 2.4 V, swing-limit level
xdut dn pad nwb vddio_chip vssio_chip elm_pd2dio_x8
xdut_pu upb vssio_pu_chip pad_pu nwb_pu vddio_pu_chip vssio_pu_chip elm_pu3st_x8
xnwb_pu pad_pu nwb_pu vddio_pu_chip elm_nwbias
xdut_sl upb sl pad_sl nwb_sl vddio_sl_chip vssio_sl_chip elm_pu3st_x8
xnwb_sl pad_sl nwb_sl vddio_sl_chip elm_nwbias

* package: 0.2 ohm and 5 nH from each pad to the board, for each cell
rpad pad pad_pkg 0.2
lpad pad_pkg load 5n
rvddio vddio_chip vddio_pkg 0.2
lvddio vddio_pkg vddio_board 5n
rvssio vssio_chip vssio_pkg 0.2
lvssio vssio_pkg 0 5n
rpad_pu pad_pu pad_pu_pkg 0.2
lpad_pu pad_pu_pkg load_pu 5n
rvddio_pu vddio_pu_chip vddio_pu_pkg 0.2
lvddio_pu vddio_pu_pkg vddio_board 5n
rvssio_pu vssio_pu_chip vssio_pu_pkg 0.2
lvssio_pu vssio_pu_pkg 0 5n
rpad_sl pad_sl pad_sl_pkg 0.2
lpad_sl pad_sl_pkg load_sl 5n
rvddio_sl vddio_sl_chip vddio_sl_pkg 0.2
lvddio_sl vddio_sl_pkg vddio_board 5n
rvssio_sl vssio_sl_chip vssio_sl_pkg 0.2
lvssio_sl vssio_sl_pkg 0 5n

* board: the pull-down's PAD held at VOL with DN high; the pull-up's at VOH with UPB low and SL low;
* the swing-limit instance, UPB low and SL high, sinks 1 mA and then 1 uA
vload load 0 0.4
vvddio vddio_board 0 {vddio}
vdn dn 0 {vddio}
vload_pu load_pu 0 2.4
vupb upb 0 0
vsl sl 0 {vddio}
isink load_sl 0 1m

* The pull-down's NWB is held at max(on-chip VDDIO, PAD) by an ideal source, which stands in for
* elm_nwbias. Each pull-up has its own elm_nwbias.
bnwb nwb 0 v = max(v(vddio_chip), v(pad))

.control
op
* the source delivers a negative current while PAD sinks, and takes a positive one while PAD sources
let sink_ma = -1000 * i(vload)
let iol_ma = (sink_ma + abs(sink_ma)) / 2
echo "iol_ma = $&iol_ma"
let source_ma = 1000 * i(vload_pu)
let ioh_ma = (source_ma + abs(source_ma)) / 2
echo "ioh_ma = $&ioh_ma"
let voh_sl_v = v(pad_sl)
echo "voh_sl_v = $&voh_sl_v"

* Repeat with the light load that a CMOS receiver puts on PAD
alter isink dc = 1u
op
let voh_sl_light_v = v(pad_sl)
echo "voh_sl_light_v = $&voh_sl_light_v"
.endc
.end
