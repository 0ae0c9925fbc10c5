* pmos_band
* ------------------------------------------------------------------
* pmos_band.sp  8.96 um PMOS channel close to vd = vs
* ------------------------------------------------------------------

* diagonal_band.py fills the placeholders and runs the deck beside a copy
* of the kit's .spiceinit. The bulk is at 0 V, so the PMOS biases are
* negative, and voff sets vd - vs.
.lib cornerMOSlv.lib mos_tt

.temp {{temp}}
.options temp={{temp}} reltol=1e-6 vntol=1e-9 abstol=1e-14

vs s 0 {{source}}
voff d s 0
vg g 0 {{gate}}
X1 d g s 0 sg13_lv_pmos w=8.96u l=130n ng=8 ad=1.702e-12 as=2.038e-12 pd=1.2e-05 ps=1.484e-05 m=1

.control
set num_threads=1
save @n.x1.nsg13_lv_pmos[ids]
dc voff -0.075 0.0750001 0.00025
wrdata band.txt @n.x1.nsg13_lv_pmos[ids]
.endc

.end
