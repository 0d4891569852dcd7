* delay_line: a stand-in cell whose Y is A delayed by the parameter td, for the measure-window tests
* The line is matched at its far end, so Y is an exact copy of A, td later.
.subckt delay_line A Y VDD VSS
T1 A VSS MID VSS z0=50 td={td}
RTERM MID VSS 50
EOUT Y VSS MID VSS 1
.ends delay_line
