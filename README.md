# OperandArcs

OperandArcs reads a standard cell's transistor netlist from the IHP SG13G2 kit (sg13g2_stdcell) and writes its timing arcs and NLDM tables as Liberty files. Functions and arcs are derived from the netlist at switch level. Timing comes from the project's own solver, which runs on device tables swept with ngspice, so no table is taken from a shipped library. The shipped typical Liberty is read only for its header (units, thresholds, index grids and wire loads). Every table is timed with the input edge that sg13g2_inv_1 drives into four times its own input capacitance when driven by that same edge. The solver finds it at each corner, and the library states it as its normalized driver waveform, so OpenSTA, the sign-off and the own checks take the same edge (OperandArcs Design, Section 6.1). An input pin's capacitance is centred on the load range of its cell's outputs: it is the capacitor that gives the stage of that edge the mean of the delays that the pin gives it with its outputs unloaded and at max_capacitance (OperandArcs Design, Section 9).

Each landing builds the two CI corners, tt_1p20V_25C and tt_0p40V_m40C, with all eight cells and their combinational and three-state arcs, the disable delay of sg13g2_ebufn_2 being timed by the conductance of its enable-gated transistor. At 0.4 V and -40 C the cells work in subthreshold, transitions reach microseconds and the slew index grows to 18 entries. The release command builds the twelve release corners down to 0.4 V. The functions and arcs of the eight cells are derived from the kit's SPICE and CDL netlists and proven against the kit. A default timing group, written without when beside the groups of an arc's when conditions, carries the delay of its slowest condition and the largest transition of its conditions, so its tables stay continuous where the slowest condition changes. Timing groups that no table can hold (a group whose transition jumps where a coupling bump crosses a slew threshold, as on sg13g2_xnor2_1 B at 0.4 V and -40 C) are left out, and they, the LVF tables and every other part not built yet stand as rows of signoff/pending, the one list of what is not met. The design, the specification and every own check are described in OperandArcs Design.

## 1. Commands

The main job builds the default cells and corners on the kit at `$PDK_ROOT/ihp-sg13g2` and writes `build/lib/operandarcs_sg13g2_<corner>.lib`. The defaults are the corners and cells of signoff/ci.limits.toml, less those that signoff/pending lists as left out of the written library (OperandArcs Design, Sections 3 and 15):

```
cmake -S . -B build && cmake --build build -j && build/operandarcs characterise
```

Device tables are swept with ngspice on first use and kept in build/device/. The own checks run as `build/operandarcs check tables`, `check unseen`, `check disable`, `check paths`, `check capacitance`, `check decks`, `check replay`, `check function` and `check arcs`. `check decks` writes the 128 Monte Carlo sample decks of every cell and corner under build/decks/ with the draw table of the seed in config/variation.toml, and audits them against the kit's mismatch spreads (`--other-seeds N` repeats the audit on N more seeds). `check replay` replays the kit's own mismatch draws through those decks. OperandArcs Mismatch (doc/mismatch.rst) describes both. The last two derive the logic of every cell of the limits file from both the kit's SPICE and its CDL and prove it against the kit's typical Liberty. `check arcs --write-doc doc/arcs_vs_kit.rst` writes OperandArcs Timing Arcs Against the Kit, and CI fails while the committed copy differs from it. `build/operandarcs --help` shows every option with its default, and names the variables PDK_ROOT and OPERANDARCS_WORKERS. `build/operandarcs benchmark`, run by hand and never in CI, times the solver against one batched ngspice run on the same arc points of one cell (`--cell`, sg13g2_nor3_2 by default) at each corner and prints the ratio beside the budget of 20 (OperandArcs Design, Section 13.1).

After a release run, `build/operandarcs --limits signoff/operandarcs.limits.toml release-doc --report build/signoff/operandarcs/report.json --unseen build/release/unseen.log --paths build/release/paths.log --run TEXT --out doc/release.rst` writes the release datasheet doc/release.rst from the run's sign-off report and check logs.

A first `characterise` sweeps the device tables, eleven geometries at each temperature of the build plan, and then solves the arcs. Each table covers -0.15 V to its corner's supply plus 0.15 V, so a 0.4 V table takes 2.6 to 3.0 CPU s against 13.0 to 14.9 CPU s at 1.2 V (characterise of both CI corners at 2949e44, OperandArcs Design, Section 5). In the CI run of 535f5d2 (`.ci/run` on a fresh clone pinned to two cores, which prints the time of each step) the build took 152 s, characterise swept the tables at 25 C and -40 C and solved both CI corners in 266 s, the unseen check took 508 s and the sign-off 228 s, of 1307 s in all (OperandArcs Design, Section 13). After that run build/ held 538 MB, 370 MB of it device tables in build/device/, with the compiler cache in build/ccache, run folders in build/runs/ and the compiled tool and tests. Run folders of ended processes may be deleted at any time.

The folder lib/ of the source tree holds the committed sample `operandarcs_sg13g2_tt_1p20V_25C.lib`. The sign-off compares the library that each landing builds with it, so a change that moves a figure must commit the new sample with it. The tool refuses the source tree as its build folder, so a run never writes into lib/.

Every bad input stops the tool before any sweep with one line that names it, and a failed run leaves the previous Liberty untouched. OperandArcs Reliability lists every bad input tried, its message and its test.

The test command builds the tool, runs the unit and command tests and the function and arcs checks, characterises the CI corners, runs the own checks and the sign-off, and prints the pending list and its wall time. `.ci/run` installs the Debian packages and calls it:

```
bash tests/run.sh
```

The release command builds the twelve corners of signoff/operandarcs.limits.toml, runs the own checks at each of them with their logs in build/release/, signs them off with `signoff run signoff/operandarcs.toml`, and writes OperandArcs Release (doc/release.rst) from those logs and the sign-off report with `build/operandarcs release-doc`. The committed doc/release.rst is the output of its last run, which it names:

```
bash tests/release.sh
```

## 2. Tools

The project needs these tools on the machine, used where they are installed.

| Tool | Use |
|------|-----|
| ngspice 45 with the kit's OSDI models | device sweeps and reference runs |
| OpenSTA (`sta`) | reading the Liberty and timing paths |
| Yosys | reading the Liberty |
| `signoff` | the project's sign-off |

`signoff run signoff/ci.toml` is the sign-off of every landing. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed stands on signoff/pending, the list of what is not met yet.

## 3. Build Dependencies

The tool is C++17, built with CMake and g++ 12 without -march=native. It uses Eigen 3.4, Boost.Math, CLI11, toml++ and GoogleTest from Debian's packages, and compiles through Debian's ccache (4.8 or later) when it is found. `.ci/run` installs them all. The compiler cache is kept in build/ccache, never under HOME, and `-DOPERANDARCS_CCACHE_DIR` can name another folder.
