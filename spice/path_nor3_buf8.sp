* path_nor3_buf8.sp  Path through sg13g2_nor3_2 and sg13g2_buf_8
* ------------------------------------------------------------------

.lib cornerMOSlv.lib {{section}}
.include '{{netlist}}'

.temp {{temp}}
.options temp={{temp}}

vdd vdd 0 {{vdd}}

* ------------------------------------------------------------------
* Rising input, falling output
* ------------------------------------------------------------------
vrise rise_in 0 pwl({{rise_input}})
xrise_nor rise_mid rise_in 0 0 vdd 0 sg13g2_nor3_2
xrise_buf rise_out rise_mid vdd 0 sg13g2_buf_8
crise rise_out 0 {{load}}

* ------------------------------------------------------------------
* Falling input, rising output
* ------------------------------------------------------------------
vfall fall_in 0 pwl({{fall_input}})
xfall_nor fall_mid fall_in 0 0 vdd 0 sg13g2_nor3_2
xfall_buf fall_out fall_mid vdd 0 sg13g2_buf_8
cfall fall_out 0 {{load}}

* ------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------
.meas tran path_fall trig v(rise_in) val={{input_level}} rise=1
+ targ v(rise_out) val={{output_level}} fall=1
.meas tran path_rise trig v(fall_in) val={{input_level}} fall=1
+ targ v(fall_out) val={{output_level}} rise=1
.meas tran path_fall_last when v(rise_out)={{fall_last_level}} fall=1
.meas tran path_rise_last when v(fall_out)={{rise_last_level}} rise=1

.tran {{step}} {{stop}}

.end
