* reference_stage.sp  Output slews of sg13g2_inv_1 into four of its own inputs
* ------------------------------------------------------------------
* Each input follows the library's input edge at the slew of the output edge
* of the same direction before.

.lib cornerMOSlv.lib {{section}}
.include '{{netlist}}'

.temp {{temp}}
.options temp={{temp}}

vdd vdd 0 {{vdd}}

vrise rise_in 0 pwl({{rise_input}})
xrise rise_out rise_in vdd 0 sg13g2_inv_1
crise rise_out 0 {{load}}

vfall fall_in 0 pwl({{fall_input}})
xfall fall_out fall_in vdd 0 sg13g2_inv_1
cfall fall_out 0 {{load}}

* A rising input gives the falling output edge, a falling input the rising one
.meas tran fall_slew trig v(rise_out) val={{high_level}} fall=1 targ v(rise_out) val={{low_level}} fall=1
.meas tran rise_slew trig v(fall_out) val={{low_level}} rise=1 targ v(fall_out) val={{high_level}} rise=1

.tran {{step}} {{stop}}

.end
