# ------------------------------------------------------------------
# operandarcs.limits.toml  Two corners for the release-doc tests
# ------------------------------------------------------------------
# Not a locked file. It is named like the release limits so that the
# made-up reports of this folder, named operandarcs, belong to it.

kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt_1p20V_25C"
process = "tt"
vdd     = 1.2
temp    = 25

[[corner]]
name    = "tt_0p40V_m40C"
process = "tt"
vdd     = 0.4
temp    = -40

[library]
cells = [
  "sg13g2_ebufn_2",
  "sg13g2_inv_1",
  "sg13g2_nand2_1",
  "sg13g2_xnor2_1",
]
