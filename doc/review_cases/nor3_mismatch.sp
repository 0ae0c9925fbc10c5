* nor3_mismatch
* ------------------------------------------------------------------
* nor3_mismatch.sp  sg13g2_nor3_2 A to Y fall under kit mismatch
* ------------------------------------------------------------------

* mismatch_sigma.py fills the placeholders and runs the deck. The kit
* library and cell netlist are found through the sourcepath that the
* kit's .spiceinit sets, so the deck must run beside a copy of it.
.lib cornerMOSlv.lib mos_tt_mismatch

* Mismatch terms switched off, placed after the kit section so they win
{{terms_off}}

.include sg13g2_stdcell.spice

.temp {{temp}}
.options temp={{temp}}

* Supplies and inputs
vdd vdd 0 {{supply}}
vss vss 0 0
va  a   0 pwl(0 0 {{edge_start}} 0 {{edge_end}} {{supply}})
vb  b   0 0
vc  c   0 0

* Cell and load
x1 y a b c vdd vss sg13g2_nor3_2
cload y 0 {{load}}

* The netlist parsed before setseed carries an unseeded draw, so every
* sample, the first included, is taken after its own mc_source.
.control
setseed {{seed}}
repeat {{samples}}
  mc_source
  save v(a) v(y)
  tran {{step}} {{stop}}
  meas tran t_in when v(a)={{threshold}} rise=1
  meas tran t_out when v(y)={{threshold}} fall=1
  let delay = t_out - t_in
  print delay
  print @n.x1.xn0.nsg13_lv_nmos[delvto] @n.x1.xn0.nsg13_lv_nmos[factuo]
  print @n.x1.xn0.nsg13_lv_nmos[w] @n.x1.xn0.nsg13_lv_nmos[l]
  print @n.x1.xp0.nsg13_lv_pmos[delvto]
  destroy all
end
.endc

.end
