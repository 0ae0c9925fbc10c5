* ebufn2_disable
* ------------------------------------------------------------------
* ebufn2_disable.sp  sg13g2_ebufn_2 disable edge with pull and load
* ------------------------------------------------------------------

* disable_delay.py fills the placeholders and runs the deck. The kit
* library and cell netlist are found through the sourcepath that the
* kit's .spiceinit sets, so the deck must run beside a copy of it.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.temp {{temp}}
.options temp={{temp}}
{{tolerance}}

* Supplies and inputs
vdd vdd 0 {{supply}}
vss vss 0 0
va  a   0 {{data_level}}
vte te  0 pwl(0 0 {{edge_start}} 0 {{edge_end}} {{supply}})

* Cell, sense source and output load
x1 zc a te vdd vss sg13g2_ebufn_2
vsense zc z 0
cload z 0 {{load}}
rpull z {{pull_rail}} {{pull}}

.control
save v(te) v(z) i(vsense) {{output_device_current}} {{stack_device_current}}
save v({{stack_drain}}) v({{stack_source}})
tran {{step}} {{stop}}

meas tran t_in when v(te)={{input_threshold}} rise=1
meas tran v_pre find v(z) at={{edge_start}}
meas tran pin_pre find i(vsense) at={{edge_start}}
meas tran output_pre find {{output_device_current}} at={{edge_start}}
meas tran stack_pre find {{stack_device_current}} at={{edge_start}}

let stack_conductance = abs({{stack_device_current}} / (v({{stack_drain}}) - v({{stack_source}})))
meas tran conductance_pre find stack_conductance at={{edge_start}}

let move = abs(v(z) - v_pre)
let pin_fraction = abs(i(vsense) / pin_pre)
let output_fraction = abs({{output_device_current}} / output_pre)
let stack_fraction = abs({{stack_device_current}} / stack_pre)
let conductance_fraction = stack_conductance / conductance_pre
meas tran t_move when move={{move}} rise=1 from={{edge_start}}
meas tran t_pin when pin_fraction={{fraction}} fall=1 from={{edge_start}}
meas tran t_output when output_fraction={{fraction}} fall=1 from={{edge_start}}
meas tran t_stack when stack_fraction={{fraction}} fall=1 from={{edge_start}}
meas tran t_conductance when conductance_fraction={{fraction}} fall=1 from={{edge_start}}
meas tran t_conductance_deep when conductance_fraction={{deep_fraction}} fall=1 from={{edge_start}}
.endc

.end
