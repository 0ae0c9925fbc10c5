* ebufn2_pull
* ------------------------------------------------------------------
* ebufn2_pull.sp  sg13g2_ebufn_2 enabled level against pull resistance
* ------------------------------------------------------------------

* disable_delay.py fills the placeholders and runs the deck. The kit
* library and cell netlist are found through the sourcepath that the
* kit's .spiceinit sets, so the deck must run beside a copy of it.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.temp {{temp}}
.options temp={{temp}}

vdd vdd 0 {{supply}}
vss vss 0 0
va  a   0 {{data_level}}
vte te  0 0

x1 zc a te vdd vss sg13g2_ebufn_2
vsense zc z 0
rpull z {{pull_rail}} 10k

.control
foreach resistance {{pulls}}
  alter rpull = $resistance
  op
  print v(z) i(vsense)
end
.endc

.end
