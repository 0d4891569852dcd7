* Widths over a millimetre: a device of many fingers reads, one finger of the same width does not.
.subckt fingers A B VDD
XQ1 B A VDD VDD sg13_hv_pmos w=1100u l=0.45u ng=220
.ends fingers
.subckt single A B VDD
XQ1 B A VDD VDD sg13_hv_pmos w=1100u l=0.45u ng=1
.ends single
.subckt bare A B VDD
XQ1 B A VDD VDD sg13_hv_pmos w=1100 l=0.45u ng=220
.ends bare
