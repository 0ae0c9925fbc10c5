* pin_stage.sp  Stage delays with a kit cell pin or a capacitor on the node
* ------------------------------------------------------------------
* The edge driver takes the library's input edge at the slew of its own
* output edge of that direction. Its node carries the pin or the capacitor,
* part of its fanout as a capacitor and a second driver, whose output
* carries the whole fanout.

.lib cornerMOSlv.lib {{section}}
.include '{{netlist}}'

.temp {{temp}}
.options temp={{temp}}

vdd vdd 0 {{vdd}}

* ------------------------------------------------------------------
* Testbenches
* ------------------------------------------------------------------
* bench begin
* bench {{bench}}, {{title}}
vb{{bench}} b{{bench}}_in 0 pwl({{input_points}})
xb{{bench}}_driver b{{bench}}_node b{{bench}}_in vdd 0 {{driver}}
cb{{bench}}_node b{{bench}}_node 0 {{node_load}}
xb{{bench}}_next b{{bench}}_next b{{bench}}_node vdd 0 {{driver}}
cb{{bench}}_next b{{bench}}_next 0 {{next_load}}
{{receiver}}
.meas tran b{{bench}}_delay trig v(b{{bench}}_in) val={{input_level}} {{input_edge}}=1
+ targ v(b{{bench}}_next) val={{output_level}} {{input_edge}}=1
.meas tran b{{bench}}_last when v(b{{bench}}_next)={{last_level}} {{input_edge}}=1
* bench end

.tran {{step}} {{stop}}

.end
