* pulldown_line: a stand-in three-state pull-down for the enable, release and off-state tests
* The line is matched at its far end, so MID is an exact copy of DN, td later. PAD sinks a current
* that is gon times PAD's voltage times MID's share of VDDIO, so it falls to half exactly when MID
* crosses half of VDDIO. CPAD is PAD's whole capacitance with the driver off. CSUP holds csup times
* MID's voltage, drawn from VDDIO, so each edge of DN takes csup VDDIO^2 from it, or gives it back.
.subckt pulldown_line DN PAD VDDIO VSSIO
T1 DN VSSIO MID VSSIO z0=50 td={td}
RTERM MID VSSIO 50
BSINK PAD VSSIO I={gon} * V(MID, VSSIO) / {vddio} * V(PAD, VSSIO)
CPAD PAD VSSIO 100f
ESUP LOW VSSIO VDDIO MID 1
CSUP VDDIO LOW {csup}
.ends pulldown_line
