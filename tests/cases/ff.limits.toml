# ------------------------------------------------------------------
# ff.limits.toml  One ff corner for the process-section run
# ------------------------------------------------------------------
# Not a locked file. It drives the run of OperandArcs Reliability,
# Section 3, which compares an ff library with tt at the same supply and
# temperature.

kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "ff_1p20V_25C"
process = "ff"
vdd     = 1.2
temp    = 25

[library]
cells = [
  "sg13g2_nor3_2",
  "sg13g2_buf_8",
]
