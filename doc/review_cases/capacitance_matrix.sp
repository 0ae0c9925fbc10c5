* capacitance_matrix.sp  PSP operating-point capacitances against AC
* ------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt

.temp 25
.options temp=25 reltol=1e-6 vntol=1e-9 abstol=1e-14

vd d 0 dc 0 ac 0
vg g 0 dc 0 ac 0
vs s 0 dc 0 ac 0
X1 d g s 0 {{model}} {{geometry}}

* ------------------------------------------------------------------
* per bias: operating point, then each terminal excited in turn
* ------------------------------------------------------------------
.control
set num_threads=1
{{points}}
.endc

.end
