* xnor2_default
* ------------------------------------------------------------------
* xnor2_default.sp  sg13g2_xnor2_1 A to Y under both B levels
* ------------------------------------------------------------------

* xnor2_default.py fills the placeholders and runs the deck beside a copy
* of the kit's .spiceinit, whose sourcepath finds the cell netlist.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.temp 25
.options temp=25

vdd vdd 0 1.2
vss vss 0 0
vlow low 0 0
vhigh high 0 1.2

* A rising and falling along the library's driver waveforms, each with B
* low and high
va_rise a_rise 0 pwl(0 0 {{rise_points}})
va_fall a_fall 0 pwl(0 1.2 {{fall_points}})
x_rise_b0 y_rise_b0 a_rise low  vdd vss sg13g2_xnor2_1
x_rise_b1 y_rise_b1 a_rise high vdd vss sg13g2_xnor2_1
x_fall_b0 y_fall_b0 a_fall low  vdd vss sg13g2_xnor2_1
x_fall_b1 y_fall_b1 a_fall high vdd vss sg13g2_xnor2_1
c_rise_b0 y_rise_b0 0 {{load}}
c_rise_b1 y_rise_b1 0 {{load}}
c_fall_b0 y_fall_b0 0 {{load}}
c_fall_b1 y_fall_b1 0 {{load}}

.control
set num_threads=1
tran {{step}} {{stop}}
meas tran in_rise when v(a_rise)=0.6 rise=1
meas tran in_fall when v(a_fall)=0.6 fall=1
* Y falls when A rises with B low, and rises when A rises with B high
meas tran out_rise_b0 when v(y_rise_b0)=0.6 fall=1
meas tran low_rise_b0 when v(y_rise_b0)=0.96 fall=1
meas tran high_rise_b0 when v(y_rise_b0)=0.24 fall=1
meas tran out_rise_b1 when v(y_rise_b1)=0.6 rise=1
meas tran low_rise_b1 when v(y_rise_b1)=0.24 rise=1
meas tran high_rise_b1 when v(y_rise_b1)=0.96 rise=1
meas tran out_fall_b0 when v(y_fall_b0)=0.6 rise=1
meas tran low_fall_b0 when v(y_fall_b0)=0.24 rise=1
meas tran high_fall_b0 when v(y_fall_b0)=0.96 rise=1
meas tran out_fall_b1 when v(y_fall_b1)=0.6 fall=1
meas tran low_fall_b1 when v(y_fall_b1)=0.96 fall=1
meas tran high_fall_b1 when v(y_fall_b1)=0.24 fall=1
.endc

.end
