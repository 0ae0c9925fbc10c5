* pin_charge.sp  Charge into a kit cell pin over its swing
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
* bench {{bench}}, {{pin}} {{edge}}
vb{{bench}} b{{bench}}_pin 0 pwl(0 {{start_level}} {{ramp_start}} {{start_level}} {{ramp_end}} {{end_level}})
xb{{bench}} {{nodes}} {{cell}}
{{loads}}
* The charge is integrated on a capacitor fed by a copy of the source current
* rather than by .meas integ. The capacitor shares the solver's integration
* formula with the device charges, so the result hardly depends on the step.
fb{{bench}} b{{bench}}_charge 0 vb{{bench}} 1
cb{{bench}}_charge b{{bench}}_charge 0 {{integrator}}
.ic v(b{{bench}}_charge)=0

.meas tran b{{bench}}_charge find v(b{{bench}}_charge) at={{final_time}}
{{settle}}
* bench end

.tran {{step}} {{stop}}

.end
