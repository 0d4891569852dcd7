elm_ls12_33: quiescent I(VDDIO) with VDD in range
* Figure: ls_iq.iddio_ua = the larger I(VDDIO) of the two input states, A low and A high, at the corner's
* VDD and VDDIO, in uA. It holds the VDD detector's current, which flows whenever VDD is up.

* one cell for each input state, each on its own VDDIO source
xlow 0 ylow yblow vdd 0 vddiolow 0 elm_ls12_33
xhigh vdd yhigh ybhigh vdd 0 vddiohigh 0 elm_ls12_33
vvdd vdd 0 {vdd}
vvddiolow vddiolow 0 {vddio}
vvddiohigh vddiohigh 0 {vddio}

.control
op
* a source's current is negative while it delivers
let low_ua = -1e6 * i(vvddiolow)
let high_ua = -1e6 * i(vvddiohigh)
let iddio_ua = (low_ua + high_ua + abs(low_ua - high_ua)) / 2
echo "iddio_ua = $&iddio_ua"
echo "low_ua = $&low_ua"
echo "high_ua = $&high_ua"
.endc
.end
