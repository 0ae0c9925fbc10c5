* device_check.sp  Fresh operating points of one kit transistor
* ------------------------------------------------------------------

.lib cornerMOSlv.lib {{section}}

.temp {{temp}}
* Default tolerances leave channel currents about 0.1% off. An abstol of
* 1e-16 fails to converge for the PMOS in the charge deck.
.options temp={{temp}} reltol=1e-6 vntol=1e-9 abstol=1e-14

* ------------------------------------------------------------------
* one device and three sources per check point
* ------------------------------------------------------------------
{{devices}}

.control
* ngspice 45 runs two OpenMP threads unless told, whatever OMP_NUM_THREADS says
set num_threads=1
set appendwrite
op
write {{raw}}
destroy all
{{analyses}}
.endc

.end
