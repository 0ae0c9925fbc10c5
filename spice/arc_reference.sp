* arc_reference.sp  Direct arc timing of one kit cell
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
{{initial}}

.meas tran b{{bench}}_delay trig v(b{{bench}}_in) val={{input_level}} {{input_edge}}=1
+ targ v(b{{bench}}_out) val={{output_level}} {{output_edge}}=1
.meas tran b{{bench}}_transition trig v(b{{bench}}_out) val={{first_level}} {{output_edge}}=1
+ targ v(b{{bench}}_out) val={{second_level}} {{output_edge}}=1
.meas tran b{{bench}}_last when v(b{{bench}}_out)={{second_level}} {{output_edge}}=1
.meas tran b{{bench}}_before find v(b{{bench}}_out) at={{edge_start}}
.meas tran b{{bench}}_after find v(b{{bench}}_out) at={{final_time}}

* bench end
.tran {{step}} {{stop}}

.end
