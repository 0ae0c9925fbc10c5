* driver_waveform
* ------------------------------------------------------------------
* driver_waveform.sp  Chain of sg13g2_inv_1 stages into the driver load
* ------------------------------------------------------------------

* driver_waveform.py fills the placeholders and runs the deck beside a copy
* of the kit's .spiceinit, whose sourcepath finds the cell netlist.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.temp {{temp}}
.options temp={{temp}}

* Share 0.999 lies within the default reltol of the rail, so the tolerance
* is tightened for the edge tails.
.options reltol=1e-5

vdd vdd 0 {{supply}}
vss vss 0 0
va  a1  0 pwl(0 0 {{start}} 0 {{end}} {{supply}})

* Stages, each input a copy of the previous output through a unit VCVS so
* that the capacitor is the only load of every output
{{stages}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran {{step}} {{stop}} 0 {{step}}
wrdata chain.txt {{outputs}}
.endc

.end
