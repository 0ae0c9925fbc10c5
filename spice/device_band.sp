* device_band.sp  DC sweep of one kit transistor close to vd = vs
* ------------------------------------------------------------------

.lib cornerMOSlv.lib {{section}}

.temp {{temp}}
.options temp={{temp}} reltol=1e-6 vntol=1e-9 abstol=1e-14

* The drain follows the source through voff, so each plane sweeps vd - vs
vs s 0 0
voff d s 0
vg g 0 0
X1 d g s 0 {{model}} {{geometry}}

* ------------------------------------------------------------------
* one offset-gate plane per source level
* ------------------------------------------------------------------
.control
* ngspice 45 runs two OpenMP threads unless told, whatever OMP_NUM_THREADS says
set num_threads=1
set appendwrite
save v(d) v(g) v(s) @n.x1.{{instance}}[ids]
let index = 0
while index < {{count}}
  let level = {{start}} + index * ({{step}})
  alter vs dc = $&level
  dc voff {{offset_start}} {{offset_stop}} {{offset_step}} vg {{start}} {{stop}} {{step}}
  write {{raw}}
  destroy all
  let index = index + 1
end
.endc

.end
