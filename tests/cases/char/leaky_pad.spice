* leaky_pad: a stand-in three-state pad with known leakage for the leakage runs
* RPAD leaks from PAD to VSSIO and RSUP from VDDIO to VSSIO, so a run with PAD held at VDDIO draws
* VDDIO^2 (1/RPAD + 1/RSUP) and one with PAD held at VSSIO draws VDDIO^2 / RSUP. DN drives nothing.
.subckt leaky_pad DN PAD VDDIO VSSIO
RDN DN VSSIO 1T
RPAD PAD VSSIO 1G
RSUP VDDIO VSSIO 10G
.ends leaky_pad
