* device_charge.sp  AC charge matrix of one kit transistor per bias
* ------------------------------------------------------------------

.lib cornerMOSlv.lib {{section}}

.temp {{temp}}
* Default tolerances leave channel currents about 0.1% off. An abstol of
* 1e-16 fails to converge for the PMOS in the charge deck.
.options temp={{temp}} reltol=1e-6 vntol=1e-9 abstol=1e-14

* ------------------------------------------------------------------
* shared drivers
* ------------------------------------------------------------------
vs s 0 dc 0 ac 0
{{drivers}}

* ------------------------------------------------------------------
* one device per gate-drain point, each terminal through a 0 V meter
* ------------------------------------------------------------------
{{devices}}

.control
* ngspice 45 runs two OpenMP threads unless told, whatever OMP_NUM_THREADS says
set num_threads=1
set appendwrite
{{analyses}}
.endc

.end
