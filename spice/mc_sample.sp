* mc_sample.sp  One Monte Carlo sample of kit cells
* ------------------------------------------------------------------
* sample {{sample}} of the draw table of seed {{seed}}

.lib cornerMOSlv.lib {{section}}
.include '{{netlist}}'

.temp {{temp}}
.options temp={{temp}}

vdd vdd 0 {{vdd}}

* ------------------------------------------------------------------
* Testbenches
* ------------------------------------------------------------------
* bench begin
* bench end

* ------------------------------------------------------------------
* Mismatch of this sample
* ------------------------------------------------------------------
* The nominal section draws nothing, so every transistor instance takes
* its four terms by alter before the analysis.
.control
{{alters}}
tran {{step}} {{stop}}
.endc

.end
