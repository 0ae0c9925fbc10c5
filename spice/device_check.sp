* device_check.sp  Fresh operating points of one kit transistor
* ------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt

.temp {{temp}}
.options temp={{temp}} reltol=1e-6 vntol=1e-9 abstol=1e-14

* ------------------------------------------------------------------
* one device and three sources per check point
* ------------------------------------------------------------------
{{devices}}

.control
set num_threads=1
set appendwrite
op
write {{raw}}
destroy all
{{analyses}}
.endc

.end
