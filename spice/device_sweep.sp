* device_sweep.sp  DC sweep of one kit transistor against its bulk
* ------------------------------------------------------------------

.lib cornerMOSlv.lib {{section}}

.temp {{temp}}
* Default tolerances leave channel currents about 0.1% off. An abstol of
* 1e-16 fails to converge for the PMOS in the charge deck.
.options temp={{temp}} reltol=1e-6 vntol=1e-9 abstol=1e-14

vd d 0 0
vg g 0 0
vs s 0 0
X1 d g s 0 {{model}} {{geometry}}

* ------------------------------------------------------------------
* one drain-gate plane per source level, the drain from the source up
* ------------------------------------------------------------------
* PSP's channel is symmetric in drain and source, so the half below the
* diagonal is the mirror of this one.
.control
* ngspice 45 runs two OpenMP threads unless told, whatever OMP_NUM_THREADS says
set num_threads=1
set appendwrite
save i(vd) v(d) v(g) v(s) @n.x1.{{instance}}[ids]
let index = 0
while index < {{count}}
  let level = {{start}} + index * ({{step}})
  alter vs dc = $&level
  dc vd $&level {{stop}} {{step}} vg {{start}} {{stop}} {{step}}
  write {{raw}}
  destroy all
  let index = index + 1
end
.endc

.end
