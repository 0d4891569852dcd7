* pullup_static: a stand-in three-state pull-up with a mode pin, for the static pin's runs
* CSL is SL's whole capacitance, so each edge of SL moves csl times VDDIO. RSL leaks from VDDIO into SL,
* so a run that holds SL at VSSIO draws VDDIO^2 / RSL, and only through SL's own source. UPB and PAD
* drive nothing.
.subckt pullup_static UPB SL PAD VDDIO VSSIO
CSL SL VSSIO 10f
RSL VDDIO SL 10G
RUPB UPB VSSIO 1T
RPAD PAD VSSIO 1T
.ends pullup_static
