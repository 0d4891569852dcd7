* Stand-ins for elm_ls12_33 in tests of the ls_hold and ls_iq decks
* Each holds Y at a set level, or draws a set current from VDDIO, so that a deck's figure is known.

.subckt y_at_0v A Y YB VDD VSS VDDIO VSSIO
vy Y 0 0
vyb YB 0 0
.ends

.subckt y_below_ground A Y YB VDD VSS VDDIO VSSIO
vy Y 0 -1m
vyb YB 0 0
.ends

.subckt y_at_0v2 A Y YB VDD VSS VDDIO VSSIO
vy Y 0 0.2
vyb YB 0 0
.ends

.subckt y_at_0v31 A Y YB VDD VSS VDDIO VSSIO
vy Y 0 0.31
vyb YB 0 0
.ends

* a 0.5 V pulse that ends 100 ns before the window opens at 13 us
.subckt y_pulse_before A Y YB VDD VSS VDDIO VSSIO
vy Y 0 pwl(0 0 12u 0 12.01u 0.5 12.89u 0.5 12.9u 0)
vyb YB 0 0
.ends

* the same pulse, 100 ns inside the window
.subckt y_pulse_inside A Y YB VDD VSS VDDIO VSSIO
vy Y 0 pwl(0 0 13.09u 0 13.1u 0.5 13.2u 0.5 13.21u 0)
vyb YB 0 0
.ends

* no Y port: a garbled cell
.subckt y_missing A YB VDD VSS VDDIO VSSIO
vyb YB 0 0
.ends

.subckt draws_0u5 A Y YB VDD VSS VDDIO VSSIO
idraw VDDIO VSSIO 0.5u
ry Y 0 1k
ryb YB 0 1k
.ends

.subckt draws_1u1 A Y YB VDD VSS VDDIO VSSIO
idraw VDDIO VSSIO 1.1u
ry Y 0 1k
ryb YB 0 1k
.ends
