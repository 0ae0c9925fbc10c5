* pin_switching.sp  Charge into a kit cell pin until its output has switched
* ------------------------------------------------------------------

.lib cornerMOSlv.lib {{section}}
.include '{{netlist}}'

.temp {{temp}}
.options temp={{temp}}

vdd vdd 0 {{vdd}}

* ------------------------------------------------------------------
* Testbenches
* ------------------------------------------------------------------
* bench begin
* bench {{bench}}, {{pin}} {{edge}}, {{output}} {{output_edge}} past {{output_level}} V
vb{{bench}} b{{bench}}_pin 0 pwl({{input_points}})
xb{{bench}} {{nodes}} {{cell}}
{{loads}}
* The charge is integrated on a capacitor fed by a copy of the source current,
* as in pin_charge.sp
fb{{bench}} b{{bench}}_charge 0 vb{{bench}} 1
cb{{bench}}_charge b{{bench}}_charge 0 {{integrator}}
.ic v(b{{bench}}_charge)=0

.meas tran b{{bench}}_start find v({{output_node}}) at=0
.meas tran b{{bench}}_charge find v(b{{bench}}_charge) when v({{output_node}})={{output_level}} {{output_edge}}=1
* bench end

.tran {{step}} {{stop}}

.end
