* disable_reference.sp  Disable delay of one kit cell by channel conductance
* ------------------------------------------------------------------

.lib cornerMOSlv.lib {{section}}
.include '{{netlist}}'

.temp {{temp}}
.options temp={{temp}}
* A delay near zero is the difference of two crossing times, which the
* default reltol of 1e-3 moves by about 0.05 ps whatever the step
.options reltol=1e-5

vdd vdd 0 {{vdd}}

* ------------------------------------------------------------------
* Testbenches
* ------------------------------------------------------------------
* bench begin
* bench {{bench}}
vb{{bench}} b{{bench}}_in 0 pwl({{input_points}})
xb{{bench}} {{nodes}} {{cell}}
cb{{bench}} b{{bench}}_out 0 {{load}}
.save v(b{{bench}}_in) v(b{{bench}}_out) {{conductance}}

* bench end
.control
tran {{step}} {{stop}}
write disable.raw
.endc

.end
