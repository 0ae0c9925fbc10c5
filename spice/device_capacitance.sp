* device_capacitance.sp  Small currents and capacitances of one kit transistor
* ------------------------------------------------------------------

.lib cornerMOSlv.lib {{section}}

.temp {{temp}}
.options temp={{temp}} reltol=1e-6 vntol=1e-9 abstol=1e-14

vd d 0 0
vg g 0 0
vs s 0 0
X1 d g s 0 {{model}} {{geometry}}

* ------------------------------------------------------------------
* one drain-gate plane per source level
* ------------------------------------------------------------------
* PSP reports these in its own orientation, which swaps drain and source
* where vd is below vs.
.control
* ngspice 45 runs two OpenMP threads unless told, whatever OMP_NUM_THREADS says
set num_threads=1
set appendwrite
save i(vd) i(vg) i(vs) v(d) v(g) v(s) @n.x1.{{instance}}[ids]
+ @n.x1.{{instance}}[cgg] @n.x1.{{instance}}[cgd] @n.x1.{{instance}}[cgs]
+ @n.x1.{{instance}}[cdg] @n.x1.{{instance}}[cdd] @n.x1.{{instance}}[cds]
+ @n.x1.{{instance}}[csg] @n.x1.{{instance}}[csd] @n.x1.{{instance}}[css]
+ @n.x1.{{instance}}[cgsol] @n.x1.{{instance}}[cgdol]
+ @n.x1.{{instance}}[cjs] @n.x1.{{instance}}[cjd]
let index = 0
while index < {{count}}
  let level = {{start}} + index * ({{step}})
  alter vs dc = $&level
  dc vd {{start}} {{stop}} {{step}} vg {{start}} {{stop}} {{step}}
  write {{raw}}
  destroy all
  let index = index + 1
end
.endc

.end
