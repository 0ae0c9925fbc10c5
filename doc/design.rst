..
   ------------------------------------------------------------------
   design.rst  OperandArcs design datasheet
   ------------------------------------------------------------------

==================
OperandArcs Design
==================

1. Design
=========

OperandArcs is a C++17 command-line tool that reads the transistor netlists
of IHP SG13G2 standard cells (sg13g2_stdcell) and writes their timing arcs
as Liberty, one file per corner, for supplies from 1.2 V down to 0.4 V, with
NLDM tables now and LVF tables later. Functions, arcs and timing are derived
from the netlist. The shipped typical Liberty is read for its header
(units, thresholds, index grids and wire loads) and serves the checks as
the reference for functions, arcs and delays.

The flow has seven steps. Each is a module with one input and one output,
so a step can be rerun and tested alone. The steps are listed below.

.. list-table:: Flow steps
   :header-rows: 1
   :widths: 14 30 22 34

   * - Module
     - Files
     - Input
     - Output
   * - 1 src/netlist
     - netlist
     - kit SPICE file, cell name
     - transistors with terminals, type and geometry, port directions
   * - 2 src/logic
     - stages, switch_level, functions, arcs, expression, logic
     - transistors
     - stages, functions, three_state, arcs with when and sdf_cond
   * - 3 src/device
     - device_sweep, device_table, hermite_grid, device_library,
       tables_check, raw_file
     - geometries, temperature, supply
     - current and charge tables from ngspice sweeps
   * - 4 src/solver
     - circuit, transient, measure, thresholds, stimulus, arc_bench
     - cell, tables, arc, slew, load, mismatch draws
     - waveforms, delay, transition, pin charge
   * - 5 variation
     - not built
     - cell, seed, sample count, kit spreads
     - delvto, factuo, w and l draws, one row per sample
   * - 6 src/liberty
     - parser, header, reader, grid, table, writer, lef, tool_check
     - header, arcs, solver results
     - one Liberty file per corner
   * - 7 src/checks and report
     - reference, unseen, path_check, capacitance
     - Liberty, ngspice runs, kit tables
     - pass or fail figures, histograms, plots

ngspice is run in three places only: the device sweeps of step 3, the direct
reference runs of the checks and the sign-off command. The solver does not
call ngspice. The variation step (``unbuilt:monte-carlo``) and the report
(``unbuilt:report``) are not built yet.

The support modules below serve the flow steps.

.. list-table:: Support modules
   :header-rows: 1
   :widths: 12 25 63

   * - Module
     - Files
     - Role
   * - src/deck
     - deck
     - Template filling (render_text, render_template, spice_template,
       spice_number). Bench templates are split at "* bench begin" and
       "* bench end". assemble_deck places the corner's head before the
       benches, render_corner_deck renders a corner's deck and
       bench_instance_nodes connects a cell to its bench. All decks and the
       OpenSTA and Yosys read scripts are rendered here. A key without a
       value, or a value that no key uses, is an error.
   * - src/common
     - corners, plan, kit, spice_run, workers, error
     - Build plan from limits file and pending list, kit paths, ngspice
       runner and printed values, workers, errors naming file and line.
       Each ngspice run has its own folder, the kit's .spiceinit and one
       thread, and a non-zero exit or a value not printed fails it.
   * - src/flow
     - characterise, checks, release_doc
     - One corner from netlists to Liberty, the own checks of a plan, and
       the release datasheet from a release run's report and logs.
   * - src/app
     - main
     - The command line (Section 15).

2. Specification
================

The library is judged by the figures below. Each limit is given here once.

.. list-table:: Figures and limits
   :header-rows: 1
   :widths: 40 32 28

   * - Figure
     - Limit
     - Where measured
   * - Derived function against shipped function
     - equal on all rows of the full truth table, Z included
     - function check, all cells
   * - Shipped arcs, senses and when conditions found
     - all, arcs missing on either side listed
     - arcs check, all cells
   * - Liberty delay and transition against ngspice
     - 5% or 2 ps, whichever is larger, worst case
     - sign-off arcs check, unseen check
   * - Solver against direct ngspice, nominal and per sample
     - 5% or 2 ps, whichever is larger, worst case
     - unseen and sigma checks
   * - Disable delay against direct ngspice (Section 6)
     - 5% or 2 ps, whichever is larger
     - disable check
   * - Whole timed paths, OpenSTA against ngspice
     - 10%
     - paths check
   * - Receiver-range chains (Section 10.1), OpenSTA against ngspice
     - 16%
     - paths check
   * - Median delay error against shipped tables at 1.2 V, 25 C
     - 25% (plain netlists)
     - sign-off reference check
   * - Sigma of each arc against ngspice Monte Carlo
     - class bound, below
     - sigma check
   * - Relative spread of the 100-stage chain
     - one stage's divided by sqrt(100), inside the chi-square interval
     - chain check
   * - Input capacitance (Section 9) and driver-off three-state output
       capacitance against ngspice
     - 5%
     - capacitance check
   * - Device table currents against ngspice off the grid
     - 1% or 1 pA, whichever is larger
     - tables check
   * - Device small-signal capacitances against ngspice AC
     - 2% in magnitude
     - tables check

Budgets are given in Section 13. A wider bound needs a measured reason, is
one figure for a class of arcs and is at most twice the limit above.

The receiver-range chains are the one such class. They are chains of
eight sg13g2_inv_1 whose stages each drive one, two or three side
receivers (sg13g2_inv_1 A or sg13g2_nor3_2 C) with no wire, and whose
receivers' outputs carry anything from no load to max_capacitance
(Section 10.1). In ngspice a receiver draws less Miller charge the more
its own output carries, while OpenSTA gives such a chain one delay
whatever its receivers carry, because a library states one capacitance
per pin edge. No library can therefore bring the chains of one receiver
cell and count closer than (largest - least) / (largest + least) of their
ngspice delays. That floor reaches 15.06% with three sg13g2_nor3_2 C
receivers and 13.30% with two, rising at tt_0p40V_m40C (paths check on
the source of 92eddd2). The kit's own typical library misses 10% on the
same chains. Timed against the same ngspice runs at tt_1p20V_25C, it is
+25.62% with three sg13g2_nor3_2 C receivers at 300 fF falling and
+18.11% with two, and it holds the sg13g2_inv_1 A chains within 8.87%
(same run). The kit ships no library below 1.08 V.

The bound is 16%, the worst error of the class over the twelve corners of
the release run of 92eddd2 (+15.68%, three sg13g2_nor3_2 C receivers at
300 fF rising at tt_0p40V_m40C) rounded up to a whole percent. It lies
above the largest floor of that run, 15.06% at the same corner, and the
class comes within 1.3 points of its largest floor at every corner. The
chains of one and two receivers per stage reach 13.37% (two unloaded
sg13g2_nor3_2 C receivers rising at tt_0p40V_m40C). At the three 1.2 V
corners the floor is 9.99% to 10.07% and the class reaches 10.27% to
10.43%. The bound holds for one to three receivers per stage, and every
other path keeps 10%, the two chains whose receivers carry 15 fF among
them.

The input capacitance of Section 9 is centred on each receiver's load
range, so it does not err on the safe side for a late path. Chains whose
receivers carry no load are timed early, by up to 14.60% (three
sg13g2_nor3_2 C receivers rising at tt_0p40V_m40C, paths check on the
source of 92eddd2). Section 9 gives what
the two safe-side rules that were measured cost.

For n = 128 samples the 95% chi-square interval of a standard deviation s
runs from s·sqrt(127/χ²(0.975, 127)) to s·sqrt(127/χ²(0.025, 127)), that is
0.891·s to 1.140·s. The quantiles are computed with Boost.Math and are not
written into the code as constants.

An arc class is one arc, edge and table kind at one corner, checked at the
points whose ngspice sigmas lie within a factor of 1.5 of each other,
because one absolute bound cannot serve sigmas that differ twentyfold
across a table at 0.4 V. The class bound is 0.140 times the median ngspice
sigma over the checked points of the class.

Each statistical check sets its level for the number of tests that one CI
or release run makes, so that a correct library passes the whole run with
99% probability.

3. Corners and Cells
====================

All corners use the typical transistor section mos_tt of cornerMOSlv.lib
with PDK=ihp-sg13g2 and the kit's .spiceinit. The release library has the
twelve corners below, one Liberty file for each supply and temperature.

.. list-table:: Release corners at -40 C, 25 C and 125 C
   :header-rows: 1
   :widths: 20 80

   * - Supply (V)
     - Corner names
   * - 1.2
     - tt_1p20V_m40C, tt_1p20V_25C, tt_1p20V_125C
   * - 0.8
     - tt_0p80V_m40C, tt_0p80V_25C, tt_0p80V_125C
   * - 0.6
     - tt_0p60V_m40C, tt_0p60V_25C, tt_0p60V_125C
   * - 0.4
     - tt_0p40V_m40C, tt_0p40V_25C, tt_0p40V_125C

CI rebuilds tt_1p20V_25C, the only corner for which the kit ships a
Liberty, and tt_0p40V_m40C, the slowest. The release command of Section 15
builds all twelve, and OperandArcs Release (doc/release.rst), which it
writes, gives each corner's sign-off verdict and worst figures.

The corners, cells and limits are locked in signoff/ci.limits.toml and
signoff/operandarcs.limits.toml ([[corner]] with name, process, vdd and
temp, and [library] cells). The tool reads its corner list from these
files, so the list exists once. The build plan is that list less the rows
NAME:liberty:CELL/CORNER/present and NAME:liberty:CORNER/present of
signoff/pending, with NAME the stem of the limits file (ci or operandarcs).
Rows keyed arc: leave out single timing groups (Section 8).

A corner is named PROCESS_SUPPLYV_TEMPC from its own process, vdd and temp,
with the supply in hundredths of a volt, p for the decimal point and m for
a minus sign (tt_0p40V_m40C). A limits file whose corner name differs from
its values is refused with the name, the values that differ and the name
they give, because the name becomes the Liberty file name and the key of
the pending rows.

The library holds eight cells: sg13g2_a221oi_1, sg13g2_mux4_1,
sg13g2_xnor2_1, sg13g2_nor3_2, sg13g2_ebufn_2, sg13g2_buf_8, sg13g2_inv_1
and sg13g2_nand2_1. The last two are included because Yosys's ABC cannot
map any design without an inverter and a two-input NAND.

4. Netlist and Logic
====================

The reader takes the kit's SPICE form, with X instances of sg13_lv_nmos and
sg13_lv_pmos, and its CDL form, with M instances and one ``*.PININFO`` line
per subcircuit. The antenna diodes of tie and antenna cells are read and not
timed. The parameters w, l, ng, m, ad, as, pd and ps are kept and, with the
device type, form the geometry that selects a device table. An unknown
device, a missing parameter, a garbled line or a missing cell is an error
that names file and line.

The CDL form gives w, l, ng and m only. The kit's model card
(sg13g2_moslv_mod.lib) computes ad, as, pd and ps from w and ng when as is
zero, with z1 = 0.34 µm, z2 = 0.38 µm and wmin = 0.15 µm, and the CDL reader
uses the same formulas. The results are rounded to the 4 significant digits
that the kit's SPICE prints, so that both forms give exactly the same
geometry and select the same device tables (ad of sg13g2_buf_8 MN1 is
1.1248 µm² by the formula and 1.125 µm² in the SPICE). The unit test
KitCdl.MatchesSpiceForm pairs the 924 transistors of the 84 kit cells
by name (XN0 with MN0) and finds the same terminals and geometry in both
forms. In ``*.PININFO`` every port has one direction. VDD and VSS must be
B, an I port must sit on no channel and an O port on one, and any
disagreement is an error naming the line.

An input drives gates only, an output sits on a
channel, and a port on no transistor is an error. Each gate net must be a
port, a supply or a net that some channel drives, and a floating gate is an
error. An Assignment holds input levels, written in pin order (for example
"A=1 B=0").

A stage is a channel-connected component, joined through source or drain
with VDD and VSS as boundaries, and its inputs are the nets on its gates.
Stages are ordered from the cell inputs, and a loop between stages is
reported as sequential and refused in this release. Each stage is evaluated
at switch level for all combinations of its inputs. A node is 1 when an
on-path reaches VDD only, 0 when one reaches VSS only, Z when none reaches
either supply, and X when on-paths reach both. X on a stage output or a cell
output is an error that names the cell. The cell function is the composition
of the stages, and Z on an output yields a three_state expression. Functions
are written as short Liberty expressions built from the truth table.

A combinational arc from input i to output o exists at a side state s when
toggling i toggles o. Its sense at that state is positive when o follows i.
A three-state arc exists where toggling i moves o between Z and a level.
Its type is three_state_enable or three_state_disable, and its sense comes
from the level of i that enables the output (negative_unate for an
active-low enable), not from the direction in which o moves. The data
states of a three-state arc give the rise and fall tables of one group.

The path nodes of an arc at a side state are the switching nodes from which
the output is reached, through the channel of a transistor that is on or
switching or through the gate of a transistor on the path. A side input is
dropped from the when condition when none of its transistors touches a
path node. Side states of the same sense that then agree on the remaining
inputs merge into one when condition.

An arc with one when condition is written once without when. An arc with
several is written once per condition and once more without when, with the
union of the senses (non_unate where they differ). A group with when
carries, at each table point and edge, the delay of its slowest side state
and that state's own transition. The default group carries the delay of its
slowest side state and the largest transition of all its side states. Both
are continuous where the slowest condition changes. The slowest condition's
own transition jumps there, by up to 51% on sg13g2_xnor2_1 at 1.2 V, which
no grid resolves. sdf_cond repeats each when condition in Verilog syntax
(for example "B == 1'b0 && C == 1'b1").

The default group of sg13g2_xnor2_1 A to Y at tt_1p20V_25C was compared
with ngspice runs of both conditions at the two base grid points on either
side of the change of slowest condition of the Y rise, a 18.6 ps slew with
1 fF and with 23.4 fF, each input driven by the library's input edge
(doc/review_cases/xnor2_default.py on the library of 7426fcf). The figures
are given below in ps. At 1 fF the slowest condition (B = 1) is not the one
with the largest transition (B = 0), so the default group pairs the delay
of one with the transition of the other.

.. list-table:: sg13g2_xnor2_1 A to Y default group against both conditions
   :header-rows: 1
   :widths: 14 10 13 13 13 13 12 12

   * - Load
     - Y edge
     - Delay B = 0
     - Delay B = 1
     - Transition B = 0
     - Transition B = 1
     - Table delay
     - Table transition
   * - 1 fF
     - rise
     - 57.3
     - 75.0
     - 42.2
     - 21.5
     - 74.0
     - 41.3
   * - 1 fF
     - fall
     - 49.7
     - 72.6
     - 30.0
     - 24.4
     - 72.0
     - 29.9
   * - 23.4 fF
     - rise
     - 188.9
     - 142.1
     - 222.1
     - 107.4
     - 188.2
     - 221.3
   * - 23.4 fF
     - fall
     - 143.7
     - 168.4
     - 152.0
     - 144.1
     - 167.7
     - 151.9

Every table figure lies within the bound of Section 2 of the slowest delay
and the largest transition. Against its bound the farthest is the rise
transition at 1 fF, 0.9 ps (2.1%) below the largest, and the rise delay at
1 fF lies 1.0 ps (1.3%) below the slowest.

An input's capacitance is taken at the first side state of its first arc,
other inputs low.

The own function check proves each derived function and three_state equal
to the shipped ones by full truth table, for both netlist forms. On every
row the switch-level level of the output, the derived function and
three_state read back from their text, and the kit's function and
three_state must agree. The function is compared on the Z rows as well. A
differing row fails and is printed with all five values.

The own arcs check compares the arcs of both forms, which must be equal,
with every timing group of the kit's typical Liberty. A shipped group
without when is found by related pin and timing type, and its sense must
equal the derived union sense. A shipped group with when is found by a
derived condition of the same arc that holds exactly the side states where
the kit's when holds, with the same sense, so "A2&!B1&!B2&!C1" finds
"(A2 * !B1 * !B2 * !C1)". Each derived condition is also checked against
the kit's function. Each of its side states must switch the output with
its sense, no state may lie in two conditions, the conditions together
must hold every state that switches the output, and its when and sdf_cond
read back must hold exactly its states. Groups derived but not shipped are
listed and do not fail the check. For the eight library cells every
shipped group is found, and sg13g2_a221oi_1 C1 has four conditions more
than the kit's five. The check writes its comparison as OperandArcs Timing
Arcs Against the Kit (doc/arcs_vs_kit.rst), and CI fails while the
committed file differs from the tool's output.

The unit test KitLogic.EveryCombinationalCellAgainstKit runs both
comparisons on all 58 combinational kit cells from both forms and refuses
the 18 sequential ones. Every function and sense agrees and every derived
condition agrees with the kit's function. The when conditions of some
cells outside the library differ from the kit's choice, and the einvn
enable arcs carry the kit's _rise suffix
(``miss:logic-when-outside-library``).

5. Device Tables
================

ngspice sweeps each distinct geometry once per temperature and voltage
range, with one transistor of the kit's subcircuit and its bulk at 0 V.
Gate, drain and source are swept from -0.15 V to the corner's supply plus
0.15 V. The channel current uses a 25 mV grid and the other fields a 50 mV
grid, whose capacitances are corrected by AC runs on a 150 mV grid. Both grids end on the first 50 mV point at or above vdd + 0.15 V,
because the small currents of the 50 mV grid are read from the channel
sweep at its points. Where the first 25 mV point at or above
vdd + 0.15 V is not a 50 mV point, the channel grid ends 25 mV past it (a
0.62 V supply ends at 0.80 V, not 0.775 V). A supply that is not positive,
or one above 1.2 V whose grid would end above 1.35 V, is refused before any
sweep. A PMOS table is stored mirrored about the bulk, with currents and
charges negated.

The grids of the release supplies are given below. A 0.4 V table holds
about a tenth of the points of a 1.2 V table (24,389 against 226,981 on the
channel grid).

.. list-table:: Sweep grids per supply
   :header-rows: 1
   :widths: 20 20 30 30

   * - Supply (V)
     - Top (V)
     - Channel points per axis
     - Other points per axis
   * - 1.2
     - 1.35
     - 61
     - 31
   * - 0.8
     - 0.95
     - 45
     - 23
   * - 0.6
     - 0.75
     - 37
     - 19
   * - 0.4
     - 0.55
     - 29
     - 15

The characterise run of both CI corners at 2949e44, with six workers
pinned to six cores while builds used the other two, swept the eleven
0.4 V tables at -40 C in 2.6 to 3.0 CPU s each and the eleven 1.2 V
tables at 25 C in 13.0 to 14.9 CPU s each. With the sweep of f58f948,
which ran AC decks at every charge node and the whole channel cube, the
0.4 V tables took 5.0 to 6.4 CPU s each and six 1.2 V tables 54.6 to
73.6 CPU s each.

The channel current ids of the PSP instance is stored as
G = ln(ids/(Vd − Vs)), which stays smooth through Vd = Vs (filled there from
the neighbouring points), in subthreshold and in saturation. ln(ids) itself
has a singularity along Vd = Vs that no grid removes. Junction and gate
currents are stored in fields of their own.

Close to Vd = Vs the kit's PSP model departs from that smooth G. Its
ids/(Vd − Vs) has a kink on the diagonal and bends within about 15 mV of
it. For the 8.96 µm PMOS at 125 C, with the gate 50 mV above the source in
the mirrored frame, ln G lies 0.99% below the polynomial through the six
channel grid nodes beside the diagonal at 0.5 mV across the channel,
0.47% at 4 mV and 0.04% at 15 mV, on both sides. The slope of G against
Vd is -1.75e-6 S/V below the diagonal and -1.30e-6 S/V above it. These
figures come from doc/review_cases/diagonal_band.py (design review row
W1). In subthreshold at 125 C the channel there nearly balances the source
junction leakage, so the channel grid alone missed the source current by
1.18 pA, more than the 1 pA limit, in the tables check of the release run
at af9ea27.

A band table therefore corrects ln G where \|Vd − Vs\| is under 25 mV. It
is a second tricubic Hermite grid over gate, source and \|Vd − Vs\|, with
the channel grid's gate and source axes and a 2.5 mV step on the last
axis. It holds one field for each sign of Vd − Vs, so the kink falls on
its first node. Its nodes hold ln(ids/(Vd − Vs)) from a band sweep less
the channel interpolant at the same bias. The first node of each field is
extrapolated from the six nodes beyond it, and both fields take the mean
of the two values, so G stays continuous on the diagonal. The last node
lies on channel grid nodes, where the band and all its slopes are set to
zero, so G stays smooth where a lookup leaves the band. The band sweep
(spice/device_band.sp) is one DC deck per table that holds the drain from
22.5 mV below to 22.5 mV above the source in 2.5 mV steps at every gate
and source node of the channel grid.

The channel sweep covers the half of the cube where the drain lies at or
above the source, and the other half is its mirror, because PSP's channel
is symmetric in drain and source. Exchanging vd and vs at 40 random biases
gave the same ids to every digit that ngspice printed for the 1.48 µm NMOS
and the 8.96 µm PMOS, whose junctions are not symmetric (ng of 2 and 8,
doc/review_cases/capacitance_correction.py). The small
currents, which hold those junctions, are not mirrored. They come from the
operating-point sweep below, over the whole cube on the 50 mV grid.

The capacitance matrix holds intrinsic, overlap and junction charge. It is
the PSP operating-point capacitances (cgg to css, cgsol, cgdol, cjs and
cjd), saved by one DC sweep on the 50 mV grid (spice/device_capacitance.sp),
corrected by ngspice AC runs at 1 MHz on every third node of that grid
(150 mV), each terminal excited in turn. Below the diagonal PSP reports
every operating-point value with drain and source exchanged, and the sweep
reader exchanges them back. The gate row then equals AC. The drain and
source rows do not, because PSP's operating-point values split the channel
charge between drain and source differently from what AC and transient
runs see. For a 2.22 µm NMOS of one finger at vg 0.8 V, vd 0.6 V and
vs 0.1 V, dQd/dVg
is -1.857 fF by AC and -1.730 fF from the operating point. The difference
is zero at vd = vs and in subthreshold, grows with the inversion charge up
to 0.38 fF and is smooth, so it is taken on the AC nodes and interpolated
between them by cubic Lagrange interpolation along each axis in turn.
Where a supply's charge grid is no whole number of AC steps, both the AC
grid and the operating-point sweep reach one AC step past its top.

The method was chosen by measurement. Over two planes of the same NMOS
(vs 0 V and 0.3 V, 961 bias points each, doc/review_cases/capacitance_correction.py),
the correction interpolated from 150 mV nodes missed AC by at most
0.0072 fF, 0.28% of the terminal's own capacitance, and from 100 mV nodes
by 0.06%. The whole AC matrix interpolated from the same coarser grids
missed by 2.73% and 1.43%, and the operating-point values alone miss by the
full correction, up to 0.38 fF. Both break the 2% limit of the tables check.

The cost of a 1.2 V table at 25 C is given below per deck for the 2.22 µm
NMOS of three fingers, from the characterise run of both CI corners at bf4ccce (six workers
pinned to six cores while builds used the other two). The nine tables that
run swept at 25 C took 14.0 to 15.4 CPU s each. In ``check tables`` of
sg13g2_inv_1 at 1.2 V, run with four workers on four cores under the same
load, the 0.74 µm NMOS and the 1.12 µm PMOS took 15.0 and 13.6 CPU s at
bf4ccce, against 76.9 and 79.2 CPU s at 2367c03, and the worst figures of
the tables check moved by at most 0.004 of its limit.

.. list-table:: Sweep cost of the 2.22 µm NMOS table (ng = 3) at 1.2 V, 25 C
   :header-rows: 1
   :widths: 46 26 28

   * - Deck
     - Points
     - CPU s
   * - channel, half cube at 25 mV
     - 115,351
     - 6.1
   * - band
     - 70,699
     - 3.9
   * - operating-point capacitances and small currents at 50 mV
     - 29,791
     - 2.4
   * - AC at 150 mV, two decks
     - 1,331, three runs each
     - 2.3
   * - table
     -
     - 14.8

Lookup is tricubic Hermite interpolation, and its derivatives feed the
Newton Jacobian. Outside its grid a field extends linearly, and the table
counts lookups more than 0.1 V outside. The count includes Newton iterates
and rejected steps, and characterise prints it for each corner, per table
and in all.

The tables check compares each table with fresh ngspice operating points
and AC analyses at bias points off the grid planes and inside the table's
own range, in subthreshold, linear and saturation, including points with
\|Vd − Vs\| under 50 mV and three inside the band (1.0 mV, -3.5 mV and
8.5 mV across the channel), to the limits of Section 2. A 1.2 V table is
checked at 270 points and a 0.4 V table at 100. A range without a
subthreshold point or a point near Vd = Vs fails the check.

A table is keyed by geometry, process section, temperature and grid top,
and its file carries the deck key described below. Supplies that share a
top share a table. Tables are cached in build/device/, one file per key,
named ``<geometry>_<process>_t<temperature>_v<top>.table`` (for example
``<geometry>_tt_tm40_v0p55.table`` for 0.4 V at -40 C, with -40 C written
as ``tm40`` and 0.55 V as ``v0p55``). The sweep and check decks load
section mos_<process> of cornerMOSlv.lib, and a process whose section the
file lacks is refused before any sweep. The layout of a table file is
given below. Numbers are stored little-endian and each text is preceded by
its length as a 32-bit count.

.. list-table:: Device table file
   :header-rows: 1
   :widths: 22 18 60

   * - Field
     - Size
     - Contents
   * - Magic
     - 8 bytes
     - ``OADEVTB5``, the last character being the layout version
   * - Deck key
     - text
     - 16 hex digits, see below
   * - Geometry, process
     - text, text
     - geometry key and process name
   * - Temperature
     - double
     - C
   * - Channel grid
     - axes, data
     - three axes (start, step, count), which hold the range, field count,
       value count, values
   * - Terminal grid
     - axes, data
     - as the channel grid, six fields
   * - Band grid
     - axes, data
     - as the channel grid, two fields, the last axis \|Vd − Vs\| from 0 to
       25 mV
   * - Checksum
     - 8 bytes
     - FNV-1a 64 over every byte before it

The deck key is an FNV-1a 64 hash of everything a sweep depends on: the kit
files it reads (cornerMOSlv.lib, sg13g2_moslv_mod.lib,
sg13g2_moslv_parm.lib, psp103.osdi and the kit's .spiceinit), the version
line of ``ngspice --version``, a hash of the sources that build tables
(device_table.cpp, hermite_grid.cpp, device_sweep.cpp and raw_file.cpp,
taken by CMake at configure time) and every sweep deck of the table as
rendered. An edit to one of those sources reconfigures the build, so the
tables are swept again. A file whose deck key or checksum differs, that is
short, garbled or has trailing bytes, or that holds another geometry,
process, temperature or grid top is never reused. It is named on a
progress line with the reason and swept again.

A table is written under a temporary name made by mkstemp in build/device/,
given mode 0644 less the umask and renamed into place. Two runs that build
the same table at once therefore both leave a whole file.

The sweeps run on the worker pool, one run folder per worker under
build/runs/<pid>-XXXXXX/device/. A progress line is printed when the first
sweep of a table starts and another when its last one ends, with the CPU
seconds (user plus system) of its ngspice runs. The run folders of a batch
are removed once its tables are built and kept for inspection when it
fails.

6. Solver
=========

The solver builds modified nodal equations for one cell or a netlist of
cells. The unknowns are the voltages of internal nodes and outputs, and
supplies and input edges are known sources. Each unknown node carries
gmin = 1e-12 S to ground. Charges are the state variables, so charge is
conserved through stacks and transmission gates.

Time integration is trapezoidal. Each time point is solved by Newton
iteration on an Eigen matrix, dense up to 40 unknowns (one cell) and sparse
(SparseLU) above that (chains and paths). Steps are chosen from the charge
truncation error, with breakpoints at the points of the input edges.
Solver limits are counts, voltages or fractions of the run length, such as
the iteration limit (50), the step limit (200000) and the minimum step
(1e-9 of the run), and never a time in seconds.
A run that does not converge is a failure that names the arc, point and
sample, and is not replaced by a default.

The start state is the DC solution at the first input levels. A
three_state_enable arc holds its output at the other rail for that
solution, as the sign-off command does. The driven input follows the
corner's input edge (Section 6.1), scaled so that its time between the
header's slew thresholds is the table slew. A run is doubled in length
until the watched nets have passed their last threshold, and fails by name
after 24 doublings.

Delay is measured between the input and output thresholds of the header,
and transition between its slew thresholds. The bench models one threshold
of each kind, so the header's rise and fall thresholds must agree and
slew_derate_from_library must be 1. Output crossings are searched from the
start of the run, so a slow input edge can give a negative delay.

A three_state_disable delay runs from the input threshold until the
conductance of the enable-gated transistor has fallen to 10% of its value
before the edge, in the solver and in ngspice alike. The enable-gated
transistor is the one transistor that conducts between the output and its
rail while the enable input is at its enabling level and is off at the
other level (XP2 on the 1 to Z edge of sg13g2_ebufn_2, XN3 on the 0 to Z
edge). More than one, or none, is an error. The conductance is gds, the
derivative of the channel current against the effective drain with gate
and effective source held, which ngspice reports as the op variable gds of
the PSP instance. The effective drain matters because the enable edge lifts
net2 of sg13g2_ebufn_2 above VDD, so XP2 runs reversed near its 10% point,
and the derivative at its drain terminal would add gm (OperandArcs Design
Review Table, row U2).

The output carries its load capacitance only, because with a pull resistor
the delay follows the pull and not the driver (OperandArcs Design Review
Table, Section 3.1). The output then holds its level, so a disable edge
launches no slew and its transition tables are written as zero. OpenSTA
requires them and takes the largest slew of all arcs into a pin, so any
other figure would slow the gates behind the pin (row U1). A run whose
output passes its first slew threshold fails by name, in the solver and in
the ngspice bench. A negative disable delay, which occurs on slow input
edges at 0.4 V, is written as it is and checked as usual. The disable
delays at tt_1p20V_25C are all positive (the smallest is 2.2 ps in the
library of the CI run at f8828dc). At tt_0p40V_m40C the 1 to Z table of
sg13g2_ebufn_2 is negative throughout, down to -2.474 µs at the slowest
edge (library built on the source of 33037a6). The sign-off's liberty
check and OpenSTA read it with no complaint, and the disable check found
-10.253 ns against ngspice's -10.237 ns at its middle entry.

A three_state_enable table takes the data states whose enabled level the
output rises or falls to, and a three_state_disable table the data states
whose level it leaves (cell_rise 0 to Z, cell_fall 1 to Z, as OpenSTA maps
them). The input edge follows from the group's sense, the enabling edge for
an enable group and the other for a disable group.

6.1 Input Edges
---------------

Every table is timed with the edge that sg13g2_inv_1 drives into a
capacitor of four times its own input capacitance when its input is that
same edge. A table's input is then the output of a library cell into a
capacitor, which is how STA joins one stage to the next. A straight ramp of
the same slew is too fast an input at low supply. A cell's output edge ends
in a subthreshold tail past its upper slew threshold, and the next stage
draws little current until its input is close to the rail. Ramp tables
timed OpenSTA 11% to 17% fast on chains of cells at tt_0p40V_m40C (Section
10.1). The edge is derived into four times the charge over swing of
sg13g2_inv_1 A, and the written pin capacitance is centred in that same
stage (Section 9).

Before any table of a corner, the solver runs sg13g2_inv_1 from a straight
ramp at the first slew of the template, and then round after round with its
input set to the previous round's output edge. An edge is recorded as the
time of each share of the swing, where the running greatest share first
reaches it, less the time of the input threshold and over the time between
the slew thresholds. The inner shares run from 0.001 to 0.999, dense at
both ends, and shares 0 and 1 are placed one step outside the first and
last of them. The edges are taken once no point moves by more than 0.005
slews between rounds, and more than 12 rounds is an error. The rising edge
comes from the falling input and the falling edge from the rising input.
Both edges settled in three rounds at both CI corners, and the table below
gives them as the characterise run of both CI corners on the source of
7426fcf wrote them.

.. list-table:: Input edges, time from the input threshold in slews
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Edge
     - 0.1%
     - 5%
     - 95%
     - 99%
     - 99.9%
     - load
   * - straight ramp
     - -0.83
     - -0.75
     - 0.75
     - 0.82
     - 0.83
     - none
   * - tt_1p20V_25C rising
     - -0.94
     - -0.75
     - 1.17
     - 1.84
     - 2.79
     - 15.0 fF
   * - tt_1p20V_25C falling
     - -1.09
     - -0.86
     - 0.95
     - 1.40
     - 2.04
     - 15.0 fF
   * - tt_0p40V_m40C rising
     - -1.08
     - -0.86
     - 0.84
     - 1.07
     - 1.35
     - 12.8 fF
   * - tt_0p40V_m40C falling
     - -0.70
     - -0.61
     - 1.00
     - 1.30
     - 1.65
     - 12.8 fF

The edges were compared with a second simulation, an ngspice chain of eight
sg13g2_inv_1 joined through ideal buffers, each into the same load
(doc/review_cases/driver_waveform.py on the libraries of 7426fcf). The
ngspice shapes lie within 0.014 slews of the library's at every share, the
farthest within 0.2% of either rail, and within 0.0033 slews from 10% to
90%. The ngspice slews differ from the solver's by 0.3% and 0.8% at
tt_1p20V_25C (70.47 ps rising, 59.49 ps falling) and by 0.3% and 0.03% at
tt_0p40V_m40C (37.81 ns, 64.83 ns).

Each library states both edges as normalized_driver_waveform groups
(operandarcs_rise and operandarcs_fall), which every input pin names with
driver_waveform_rise and driver_waveform_fall, so the sign-off command
simulates every table with the same edge. The own checks read the edges
back from the library they check, and their ngspice decks drive each input
with them, the timed paths included. A library without them is refused by
every check that times an edge. Charge over the swing does not depend on
the edge and is taken on a straight ramp. The centred capacitance is taken
with the corner's edge, in the solver and in the capacitance check alike
(Section 9).

7. Mismatch and Monte Carlo
===========================

The draw table, the ngspice sample decks and the two checks on them are
built and described in OperandArcs Mismatch (doc/mismatch.rst). The
solver's samples and the LVF tables are not built yet
(``unbuilt:monte-carlo``, ``unbuilt:ocv-sigma``, ``unbuilt:lvf-moments``),
although the solver already takes a threshold shift per transistor as a
series voltage source on the device gate. The mos_*_mismatch sections of
cornerMOSlv.lib draw the four terms below with agauss on each transistor
instance. The spreads and their scaling are parsed from the files that
the section includes at run time, and the table gives them as read on this
machine.

.. list-table:: Kit mismatch terms
   :header-rows: 1
   :widths: 22 20 28 30

   * - Term
     - Parameter
     - Spread (NMOS, PMOS)
     - Scaling
   * - threshold shift
     - delvto
     - 3.9 mV, 2.2 mV
     - over sqrt(m·W·L) in µm²
   * - mobility factor
     - factuo (about 1)
     - 0.5%, 0.33%
     - over sqrt(m·W·L) in µm²
   * - width offset
     - w
     - 4 nm, 4 nm
     - none
   * - length offset
     - l
     - 2 nm, 2 nm
     - none

The terms are drawn by OperandArcs from a counter-based generator keyed by
the seed, the instance path of the cell (empty for a cell alone, one path
per stage of a chain or path), the transistor name, the term and the sample
index. Adding a cell or a transistor then changes no other draw, and no two
instances share a draw. The seed is fixed in the configuration, and there
are 128 samples. Sample 0 is nominal and is not one of the 128.

The draws form one table with two consumers. Each ngspice sample deck loads
mos_tt and alters delvto, factuo, w and l on each transistor instance, and
holds the reference testbenches of its sample so it can be rerun alone. The
solver applies delvto as the series gate source, factuo as a factor on the
channel current, the w offset as a width scale and the l offset through a
first-order sensitivity over the corner's bias range. It runs the 128
samples at all points of the ocv template (Section 8).

At 0.4 V and -40 C the delay is close to lognormal, and a symmetric sigma
understates the late tail. The Liberty therefore gets ocv_sigma_cell_rise,
ocv_sigma_cell_fall, ocv_sigma_rise_transition and ocv_sigma_fall_transition
with sigma_type early and late from a lognormal fit, and the moment tables
ocv_mean_shift, ocv_std_dev and ocv_skewness, which OpenSTA 3.1 reads in
its skew_normal mode.

8. Grids
========

Units, thresholds and the 7 by 7 delay template TIMING_DELAY_7x7ds1 are
taken from the header of the shipped typical Liberty
(sg13g2_stdcell_typ_1p20V_25C.lib). The load index is the header's.

The slew index is extended above its last entry by the header's own last
ratio (1.985) until it covers the largest output transition that any
timing group of the corner gives at the last slew and load entry, so that
STA does not extrapolate a slew. A longer input slew lengthens that
transition, so the probe is repeated at each new last entry, at most eight
times. This is needed at 1.2 V too: sg13g2_a221oi_1 C1 rising with three
PMOS in series gives a 3.686 ns transition at 0.3 pF and 2.5074 ns, the
header's last entry, so the index gains one entry, 4.978 ns, where the
transition is 3.958 ns (library of the CI run at f8828dc). At tt_0p40V_m40C
the index grows to 18 entries, the last 4.734 µs (library built on the
source of 33037a6). A written table whose
largest transition still passes the last entry is refused with an error
that names the corner.

A grid gains a point in any interval where bilinear interpolation misses
the solver by more than 2.5% (half of the 5% limit) and by more than 1 ps,
tested at interval midpoints and grid cell centres. Refinement stops at 32
entries per axis, and an interval still open then is judged at its worst
test point against the limit of Section 2. At 16 entries the enable arc of
sg13g2_ebufn_2 kept intervals open beyond 2 ps at slow TE_B edges and small
loads, where its delay turns negative (OperandArcs Design Review Table, row
U4). At 0.4 V and -40 C the slew index starts with 18 entries, and a limit
of 24 left fifteen groups with intervals between 2.5% and 4.8% open at slews
of 77 ns to 455 ns, too close to the limit for a point between entries. At
32 only the left-out group of sg13g2_xnor2_1 B with A high stays open (run on
the source of f7efc8c with the limit raised). Once an axis holds 32
entries, an interval that still misses the limit of Section 2 takes its
midpoint until the axis holds 48, worst first, while intervals that miss
only the refinement limit stay open. At tt_0p60V_125C the enable delay of
sg13g2_ebufn_2 falls steeply and bends at TE_B edges between 9.9 ns and
20 ns, where 32 slew entries left it 17.56% (9.52 ps) beyond the limit
(characterise of the release runs of 31c8e63 and be75ffd).
With the further entries the group is written at 40 by 39 points with no
interval beyond the limit, and the unseen check at that corner passes with
the group's worst point at 16.36 ps of 22.80 ps allowed (fall transition at
16.33 ns). Its eight sign-off items at that corner stand as 'tool:' rows
for the doubly counted capacitance of Z, as at the other corners (Section
9). Two of them, rising between entries at a 20.2 ns edge where the delay
bends, are not shown to pass without the double count. In that release run no written group
other than this one holds more than 32 entries, and the groups left out
take 48 by 48 (release run of 4570f6f). The libraries of both CI corners
come out the same byte for byte, because the only groups there beyond the
limit, those of sg13g2_xnor2_1 B at tt_0p40V_m40C, still miss with the
further entries and stay left out. An interval within the limit
keeps its timing group and is printed with its relative and absolute miss.
A timing group (arc and when condition) with any interval beyond it is left
out of the written library.

Every side state that a group's condition allows is solved at each point
of its refinement, except merged states that cannot be the slowest. The
states merged into one when condition differ only in side inputs that
touch no path node. Before refinement they are solved at the four corners
of the base grid on both edges. Where every one of them lies within a tenth
of the bound of Section 2 (0.5% or 0.2 ps) of the slowest, in delay and in
transition, at all eight of those points, the group keeps only the state
that is slowest at most of them (the first on a tie) and solves it alone.
Otherwise it keeps them all. A default group applies the rule to each of
its conditions, and three-state groups keep every state. Characterise
prints the states each group keeps. The own unseen check still compares
every table with the slowest of all allowed states in ngspice, so a wrong
drop fails there. In the characterise run of both CI corners at f9d1856,
sg13g2_mux4_1 A0 to A3 kept 1 of 8 states and its S1 groups 1 of 4 per
condition at both corners, while its S0 groups kept all four. Its
transients fell from 37,440 to 14,128 at tt_1p20V_25C and from 69,696 to
24,912 at tt_0p40V_m40C, against the run at 37a25d4, which solved every
state. The written tables moved by at most 0.032% at tt_1p20V_25C.

A default group takes the largest transition of its side states (Section
4), which stays continuous where its slowest state changes, so it is
refined like any other group. At tt_1p20V_25C every default group is
written with no interval open, among them those of sg13g2_xnor2_1 A and B,
sg13g2_mux4_1 S0 and S1 and sg13g2_a221oi_1 B1, B2 and C1, at 8 to 14 slew
entries. At tt_0p40V_m40C the default groups of sg13g2_mux4_1 and
sg13g2_a221oi_1 and of sg13g2_xnor2_1 A are written with no interval open.
The default group of sg13g2_xnor2_1 B takes the larger transition of A low
and A high. It misses by 214.56% at 32 points per axis, near the point
where the group with A high misses through its coupling bump (OperandArcs
Design Review Table, row V2), and is left out (characterise on the source
of 61e28c0).

A group left out must be named by a row of signoff/pending whose reason
carries the measured miss.

::

   arc:CELL/CORNER/RELATED/OUTPUT[/TYPE][/when=WHEN]   misses by X% (Y ps) at slew S ns, load L pF

TYPE is three_state_enable or three_state_disable for a three-state group,
because the two share related pin and output, and WHEN is the Liberty when
text with its spaces removed. characterise prints
each group left out with its figure. A group beyond the limit that no row
names is printed with the row to add, and the run fails without publishing
any library. A row that names a group of a built cell and corner that
passes, or that names no group of its cell, is an error that names the row,
because a stale row must be removed. A row at a corner that the limits file
lacks is left to the plan of another limits file in the same folder that has
the corner, and is an error when none has it.

The LVF tables use an ocv template of their own, made of every other entry
of the nominal slew and load indexes with both ends kept (4 by 4 for the
7 by 7 template). The sigma check includes points between its entries. The
ocv template is not built yet (``unbuilt:ocv-sigma``).

9. Liberty Output
=================

One file is written per corner, named operandarcs_sg13g2_<corner>.lib. It
carries the header's units, thresholds, defaults, wire loads and delay
template, and the nom_voltage, nom_temperature and operating_conditions of
its corner. The input edges of Section 6.1 follow the templates as two
normalized_driver_waveform groups on driver_waveform_template, indexed by
input_net_transition and normalized_voltage. Each holds one row per entry
of the corner's longest slew index, every row the same shape from time 0,
so a reader that interpolates between rows and one that scales the nearest
row see the same edge. Every input pin names them with driver_waveform_rise
and driver_waveform_fall.

Cell area is the SIZE of the cell's macro in the kit LEF. An input's
capacitance is centred on the load range of its own outputs. It is the
capacitor that, put in the pin's place, gives the stage of the input edges
the mean of the two delays that the pin gives it with its outputs unloaded
and with its outputs at max_capacitance. In the stage, sg13g2_inv_1 takes
the corner's input edge at the slew of its own output edge of the same
direction (Section 6.1). Its node carries the pin at the first side state
of the pin's first arc, a capacitor of two charges over swing of
sg13g2_inv_1 A and a second sg13g2_inv_1, whose output carries four of
them, so the driver sees the fanout of four of the edge derivation. The
delay runs from the first inverter's input threshold to the second
inverter's output threshold, so it takes in both the node's arrival and its
slew as the next stage sees them.

A receiver with its output unloaded swings that output during the node's
edge and draws Miller charge. Behind max_capacitance its output hardly
moves by then, so one capacitance per pin edge cannot serve both. The mean
of the two delays spreads the error of a timed path through such
receivers about equally over their load range (Section 2).

The mean does not err on the safe side, and no rule that does was found
to keep the paths held at 10%. Two such rules were measured on both CI
corners, each in libraries characterised on the source of 49d8377 with
one patch of doc/review_cases and timed by the paths check. Taking the
larger of the two delays (safe_side_larger_delay.patch) times no chain of
unloaded receivers early. It also gives inv8_loaded +14.29% falling at
tt_1p20V_25C, ebufn_inv +12.19% and nand2_nor3_chain +10.90% rising at
tt_0p40V_m40C, and receiver-range chains up to +37.12%. Taking the larger
delay with each output carrying one input of sg13g2_inv_1
(safe_side_one_input.patch), so that only a receiver whose output drives
nothing is timed early, gives ebufn_inv +10.09% and receiver-range chains
up to +27.65% at tt_0p40V_m40C. The centred rule therefore stays, and the
customer's direction to err on the safe side is listed as open
(``miss:safe-side-capacitance``).

The solver reads
the capacitance off a ladder of capacitors in the pin's place, 5% apart
from 0.1 to 20 times the charge over swing of sg13g2_inv_1 A, linearly
between steps. sg13g2_inv_1 A is written as 3.299 fF rising and 3.138 fF
falling at tt_1p20V_25C and as 2.803 fF and 2.929 fF at tt_0p40V_m40C, and
sg13g2_nor3_2 C as 5.950 fF and 4.988 fF, and 4.957 fF and 4.943 fF
(characterise of both CI corners on the source of 218fad6). The
sign-off's pin capacitance items, which compare each input with its own
ngspice charge over swing, passed on all 44 pins at both CI corners. The
lowest against the least charge of its range was sg13g2_inv_1 A, 0.859 of
it at tt_1p20V_25C (CI run of 218fad6). rise_capacitance and fall_capacitance come from the
rising and the falling node, and capacitance is their mean.

An input whose first arc is a three-state arc (TE_B of sg13g2_ebufn_2),
whose disabling edge switches no output, states its charge over swing, as
does the three-state output with the driver off. Charge over swing is
taken at the first slew and load of the template on a straight ramp, and
the edge derivation of Section 6.1 and the stage above load sg13g2_inv_1
with it. A run ends when no node moves
faster than 0.1% of VDD per ramp time and every stage output that the
switch-level logic drives after the edge lies within 2% of VDD of its rail.
The second rule matters at low supply. At 0.4 V and -40 C the inner stage of
sg13g2_ebufn_2 still switches long after an 18.6 ps edge on A, and a run
stopped by the node rate alone gave 2.06 fF for A rising where the sign-off
measured 2.82 fF (library built and signed off on the source of f7efc8c). Stack nodes are not held to a rail, because they creep
with the log of time. The three-state output
capacitance is taken the same way with the driver off, the enable input at
its disabling level and every other input low (TE_B high and A low on
sg13g2_ebufn_2). Outputs carry max_capacitance at the last load entry. No
power groups are written in this release.

OpenSTA adds a three-state output's own pin capacitance to the load of its
net, so the tables of such a pin are indexed by the external load plus the
pin's capacitance, as the kit does for sg13g2_ebufn_2. Rise tables
(cell_rise, rise_transition) take the rise capacitance and fall tables the
fall capacitance, as OpenSTA loads the net for each edge. The solver runs
on the header's loads as external loads, and the pin's capacitance is added
to the written index. The sign-off command loads an index value as external
capacitance, so every sign-off item of Z that this moves beyond its limit
is listed as a 'tool:' row in signoff/pending with its measured size. The
unseen check, which subtracts the pin's capacitance, and a timed path from
sg13g2_ebufn_2 into sg13g2_inv_1 stand in.

Each file must be read by OpenSTA with no error or warning and by Yosys.
characterise writes every corner of the run to a temporary file in the
output folder (operandarcs_sg13g2_<corner>.lib.XXXXXX, mode 0644 less the
umask) and runs both readers on it. The files are renamed to their final
names only when every corner has been written and read and no group is
missing a pending row. On any failure the temporary files are removed and
the previous libraries are left as they were.

10. Verification
================

10.1 Own Checks
---------------

The sign-off command rereads the Liberty, checks the logic, simulates delay
and transition at grid points and between them, and compares with the kit
tables at 1.2 V. The project writes no check that repeats these. The own
checks are listed below with their references and limits, and a check that
is not built yet names its pending row.

.. list-table:: Own checks
   :header-rows: 1
   :widths: 24 44 32

   * - Check
     - Reference
     - Limit
   * - function
     - shipped function and three_state, full truth table
     - Section 2
   * - arcs
     - shipped related_pin, timing_sense, timing_type and when
     - Section 2
   * - tables
     - ngspice operating point and AC at off-grid bias points
     - Section 2
   * - unseen
     - direct ngspice at three fixed points per edge of each arc and
       corner, off the grid in both axes, one in the last interval. A
       default group's delay is compared with its slowest side state and
       its transition with the largest of its side states.
     - Section 2
   * - paths
     - ngspice on twenty-three transistor-level paths of two and eight
       stages, sixteen of them receiver-range chains, driven by the
       library's input edge at the path's input slew, one of the mapped
       design to come (``unbuilt:mapping``). The kit's typical library is
       timed beside the library at tt_1p20V_25C and not judged.
     - Section 2
   * - capacitance
     - ngspice stage delays of each pin, outputs unloaded and at
       max_capacitance, read off a ladder of capacitors in the stage of the
       input edges, whose slews and load ngspice finds again; charge over
       swing for TE_B and for three-state outputs with the driver off
     - Section 2
   * - sigma (``unbuilt:sigma-check``)
     - sample decks with the same 128 draws, one unseen point per edge of
       a fixed list of arcs
     - each sample, and the class bound, as in Section 2
   * - decks
     - the kit's spreads, parsed from the corner's mismatch section
     - four alter lines per transistor, each term inside the chi-square
       interval of the kit's spread at the corrected level
   * - replay
     - ngspice with the corner's mismatch section and mc_source, 128 runs
       of sg13g2_nor3_2 A to Y fall at one unseen point per corner,
       printing the drawn terms
     - those draws replayed through the sample decks, each sample within
       5% or 2 ps (the solver's replay waits for ``unbuilt:sigma-check``)
   * - written figures (``unbuilt:lvf-moments``)
     - the solver's samples, refitted by a second implementation
     - early and late sigma and moments equal to print precision
   * - tail (``unbuilt:tail-check``)
     - a 4096-sample solver run at one point per corner
     - 3-sigma delays and moments inside the 128-sample interval at the
       corrected level
   * - chain (``unbuilt:chain-100``)
     - per stage index and edge in the same chain
     - Section 12
   * - disable
     - direct ngspice with the same load, by the definition of Section 6,
       at the middle entry of both indexes of each disable table
     - Section 2

The function, arcs, tables, unseen, disable, paths, capacitance, decks and
replay checks are built and run in CI on the eight cells of the limits
file, at both CI corners. The unseen check covers every timing group:
combinational and three_state_enable groups on the arc bench, with an
enable edge's output held at the rail it leaves, and three_state_disable
groups on the disable bench of the disable check. A side state without an
ngspice result fails the check. The sign-off command simulates no disable
arc, so the disable check is the one comparison of those tables with
ngspice besides the unseen check.

The paths check times the paths below in OpenSTA and in ngspice on the
kit's netlists, each with a 120 ps input slew and both input edges. Side
inputs are tied to the rails, and OpenSTA takes the same wire and side
loads with set_load. On the three chains, ramp tables were 11% to 17% fast
at tt_0p40V_m40C.

.. list-table:: Timed paths
   :header-rows: 1
   :widths: 20 52 14 14

   * - Path
     - Stages and loads
     - Load
     - Stages
   * - nor3_buf8
     - sg13g2_nor3_2 (B and C low) into sg13g2_buf_8
     - 50 fF
     - 2
   * - ebufn_inv
     - sg13g2_ebufn_2 (TE_B low) into sg13g2_inv_1
     - 10 fF
     - 2
   * - inv8_chain
     - sg13g2_inv_1 in series, each driving the next only, no wire
     - 10 fF
     - 8
   * - inv8_fanout
     - sg13g2_inv_1 in series, each output also driving three more
       sg13g2_inv_1 (1 fF on each of their outputs) and 3 fF of wire
     - 20 fF
     - 8
   * - nand2_nor3_chain
     - sg13g2_nand2_1 (B high) and sg13g2_nor3_2 (B and C low)
       alternating, each output also driving two sg13g2_inv_1 (1 fF each)
       and 3 fF of wire
     - 20 fF
     - 8
   * - inv8_loaded
     - sg13g2_inv_1 in series, each output also driving three more
       sg13g2_inv_1 with 15 fF on each of their outputs, no wire
     - 20 fF
     - 8
   * - inv8_loaded_wire
     - as inv8_loaded, with 3 fF of wire on each inner net
     - 20 fF
     - 8

The receiver-range chains are eight sg13g2_inv_1 in series, each output
also driving one, two or three side receivers, with no wire and 20 fF at
the end. The receivers' outputs carry the loads below, up to
max_capacitance, which the check requires to be 300 fF on the receivers'
outputs in the library under test.

.. list-table:: Receiver-range chains
   :header-rows: 1
   :widths: 34 16 22 28

   * - Chains
     - Receivers per stage
     - Side receivers
     - Load on each receiver's output
   * - inv8_unloaded, inv8_loaded_60, inv8_loaded_150, inv8_loaded_300
     - 3
     - sg13g2_inv_1 A
     - none, 60 fF, 150 fF, 300 fF
   * - inv8_nor3, inv8_nor3_loaded_60, inv8_nor3_loaded_150,
       inv8_nor3_loaded_300
     - 3
     - sg13g2_nor3_2 C, A and B low
     - none, 60 fF, 150 fF, 300 fF
   * - inv8_one_inv, inv8_one_inv_300
     - 1
     - sg13g2_inv_1 A
     - none, 300 fF
   * - inv8_two_inv, inv8_two_inv_300
     - 2
     - sg13g2_inv_1 A
     - none, 300 fF
   * - inv8_one_nor3, inv8_one_nor3_300
     - 1
     - sg13g2_nor3_2 C, A and B low
     - none, 300 fF
   * - inv8_two_nor3, inv8_two_nor3_300
     - 2
     - sg13g2_nor3_2 C, A and B low
     - none, 300 fF

The path's input in ngspice is the library's input edge at the path's
slew, which is what set_input_transition means for a library that states
its driver waveform. spice/path_chains.py writes the Verilog and the decks
of the chains. The results of the check for the seven paths at both CI
corners are given below (paths check on the libraries of 218fad6), beside
the same check on ramp tables and pin capacitances of charge over swing (on
the source of 9237694), which did not hold the two loaded chains, and the
kit's typical library timed on the same paths at tt_1p20V_25C (paths check
on the source of 92eddd2, whose committed libraries equal those of
218fad6). A positive error is OpenSTA slow. The worst of the seven is inv8_fanout
falling at tt_1p20V_25C, -5.22%, and inv8_fanout rising at tt_0p40V_m40C,
-9.62%.

.. list-table:: Timed paths, OpenSTA against ngspice
   :header-rows: 1
   :widths: 20 10 14 14 14 14 14

   * - Path
     - Output edge
     - tt_1p20V_25C, ramp tables
     - tt_1p20V_25C
     - tt_1p20V_25C, kit library
     - tt_0p40V_m40C, ramp tables
     - tt_0p40V_m40C
   * - nor3_buf8
     - rise
     - +0.48%
     - +0.43%
     - +8.85%
     - -2.91%
     - +0.20%
   * - nor3_buf8
     - fall
     - +2.44%
     - +1.94%
     - +6.82%
     - -8.61%
     - -0.05%
   * - ebufn_inv
     - rise
     - -0.68%
     - -0.92%
     - +5.52%
     - -0.48%
     - +5.64%
   * - ebufn_inv
     - fall
     - -2.26%
     - -0.62%
     - +3.17%
     - -1.25%
     - -0.37%
   * - inv8_chain
     - rise
     - +1.46%
     - +1.56%
     - -1.41%
     - -12.22%
     - -5.22%
   * - inv8_chain
     - fall
     - +1.09%
     - +2.10%
     - -1.59%
     - -11.36%
     - -6.07%
   * - inv8_fanout
     - rise
     - -4.39%
     - -5.14%
     - -5.59%
     - -16.83%
     - -9.62%
   * - inv8_fanout
     - fall
     - -5.56%
     - -5.22%
     - -5.65%
     - -14.53%
     - -8.96%
   * - nand2_nor3_chain
     - rise
     - -0.21%
     - -3.17%
     - +0.09%
     - -1.94%
     - +2.78%
   * - nand2_nor3_chain
     - fall
     - -3.69%
     - -3.02%
     - -2.29%
     - -13.48%
     - -8.36%
   * - inv8_loaded
     - rise
     - not in the check
     - +3.19%
     - +0.43%
     - not in the check
     - -3.97%
   * - inv8_loaded
     - fall
     - not in the check
     - +3.21%
     - +0.44%
     - not in the check
     - -3.87%
   * - inv8_loaded_wire
     - rise
     - not in the check
     - +1.48%
     - +0.97%
     - not in the check
     - -4.47%
   * - inv8_loaded_wire
     - fall
     - not in the check
     - +1.57%
     - +1.10%
     - not in the check
     - -4.64%

The receiver-range chains at both CI corners are given below, with the
kit's typical library on the same chains at tt_1p20V_25C (paths check on
the source of 92eddd2). Each chain is held at the receiver-range bound of
Section 2, and every chain holds it at both corners. The kit's library
misses 10% on the loaded sg13g2_nor3_2 C chains with two and three
receivers per stage.

.. list-table:: Receiver-range chains, OpenSTA against ngspice
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Chain
     - tt_1p20V_25C rise
     - tt_1p20V_25C fall
     - kit library, tt_1p20V_25C rise
     - kit library, tt_1p20V_25C fall
     - tt_0p40V_m40C rise
     - tt_0p40V_m40C fall
   * - inv8_unloaded
     - -6.24%
     - -6.36%
     - -8.75%
     - -8.87%
     - -12.08%
     - -11.06%
   * - inv8_loaded_60
     - +8.25%
     - +8.73%
     - +5.35%
     - +5.82%
     - +8.02%
     - +6.95%
   * - inv8_loaded_150
     - +9.37%
     - +9.97%
     - +6.44%
     - +7.02%
     - +11.67%
     - +10.25%
   * - inv8_loaded_300
     - +9.75%
     - +10.39%
     - +6.81%
     - +7.43%
     - +12.98%
     - +11.45%
   * - inv8_nor3
     - -9.48%
     - -9.73%
     - +2.61%
     - +2.73%
     - -14.60%
     - -13.36%
   * - inv8_nor3_loaded_60
     - +6.65%
     - +6.05%
     - +20.89%
     - +20.70%
     - +7.23%
     - +5.16%
   * - inv8_nor3_loaded_150
     - +9.25%
     - +9.25%
     - +23.83%
     - +24.34%
     - +13.33%
     - +11.34%
   * - inv8_nor3_loaded_300
     - +10.15%
     - +10.38%
     - +24.85%
     - +25.62%
     - +15.68%
     - +13.82%
   * - inv8_one_inv
     - -1.84%
     - -1.62%
     - -6.70%
     - -6.83%
     - -8.97%
     - -8.51%
   * - inv8_one_inv_300
     - +5.85%
     - +6.63%
     - +0.61%
     - +0.98%
     - +4.52%
     - +3.26%
   * - inv8_two_inv
     - -4.65%
     - -4.65%
     - -8.58%
     - -8.70%
     - -10.98%
     - -10.13%
   * - inv8_two_inv_300
     - +7.95%
     - +8.65%
     - +3.50%
     - +4.03%
     - +9.73%
     - +8.25%
   * - inv8_one_nor3
     - -3.09%
     - -3.34%
     - -1.85%
     - -1.94%
     - -10.81%
     - -10.08%
   * - inv8_one_nor3_300
     - +6.75%
     - +7.31%
     - +8.12%
     - +8.86%
     - +8.01%
     - +6.40%
   * - inv8_two_nor3
     - -6.86%
     - -7.25%
     - -0.01%
     - +0.14%
     - -13.37%
     - -12.25%
   * - inv8_two_nor3_300
     - +9.07%
     - +9.39%
     - +17.10%
     - +18.11%
     - +13.22%
     - +11.41%

The check also prints, for each receiver cell, count and edge, the floor
that no library with one capacitance per pin edge can beat on these
chains, (largest - least) / (largest + least) of their ngspice delays,
because OpenSTA gives all chains of one receiver cell and count one delay.
The table below gives the floors of the same runs.

.. list-table:: Receiver-load floors
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Receivers, per stage
     - tt_1p20V_25C rise
     - tt_1p20V_25C fall
     - tt_0p40V_m40C rise
     - tt_0p40V_m40C fall
   * - sg13g2_inv_1 A, 1
     - 3.77%
     - 4.02%
     - 6.90%
     - 6.04%
   * - sg13g2_inv_1 A, 2
     - 6.20%
     - 6.52%
     - 10.42%
     - 9.28%
   * - sg13g2_inv_1 A, 3
     - 7.86%
     - 8.21%
     - 12.47%
     - 11.23%
   * - sg13g2_nor3_2 C, 1
     - 4.84%
     - 5.22%
     - 9.54%
     - 8.39%
   * - sg13g2_nor3_2 C, 2
     - 7.88%
     - 8.23%
     - 13.30%
     - 11.88%
   * - sg13g2_nor3_2 C, 3
     - 9.78%
     - 10.02%
     - 15.06%
     - 13.56%

For a centred input, the capacitance check first finds the stage of
Section 9 in ngspice: the charge over swing of sg13g2_inv_1 A, then rounds
of sg13g2_inv_1 into four times that, each input on the library's own
driver waveform at the output slew of the round before, until no slew
moves by 0.1% (spice/reference_stage.sp). At tt_1p20V_25C that gave
70.60 ps rising and 59.83 ps falling after five rounds, and at
tt_0p40V_m40C 37.87 ns and 64.79 ns after three, against the solver's
70.68 ps and 59.99 ps, and 37.92 ns and 64.81 ns (capacitance check and
characterise on the source of be75ffd). A ladder of capacitors and every
centred pin with its outputs unloaded and at 300 fF then run in that stage
(spice/pin_stage.sp), and each pin's figure is read off the ngspice ladder
as the solver reads it off its own. The check's ladder runs from 0.2 to 10
times the charge over swing of sg13g2_inv_1 A, 10% apart, because each
step is an ngspice run of its own. Against steps 5% apart no ngspice
figure moved by more than 0.013% at tt_0p80V_25C. Each bench runs in a
deck of its own, because a deck's time steps follow every bench in it,
and the ladder and the pins run at one step, the one at which halving it
moves no figure of the first cell by more than 0.2% on those same decks.
Centred inputs lie within 0.45% of ngspice at tt_1p20V_25C
(sg13g2_mux4_1 S0 rising) and within 1.33% at tt_0p40V_m40C
(sg13g2_mux4_1 A1 rising), with the step at 1/200 at both corners
(capacitance check on the source of 423f3aa, committed libraries).
On the libraries of the release run of 218fad6 the same check passed at
all twelve corners, its centred inputs within 1.33% (sg13g2_mux4_1 A0
rising at tt_0p40V_m40C, capacitance check on the source of 423f3aa).

For charge over swing, the capacitance check ends its ngspice runs where the solver's pin bench
may end, twice the ramp after the ramp starts and at each doubling of that,
by the same two settle rules (Section 9). The stack node net4 behind Z of
sg13g2_ebufn_2 charges through XN2 in subthreshold at 0.4 V and creeps with
the log of time, so a charge is only comparable at the same stop. Runs that
started at an arc's run length (39 ns at 0.4 V) gave 3.18 fF for Z rising
against the library's 2.88 fF (capacitance check on the source of 5ee8787). The written figure therefore holds for the
first slew of the template, and Z's charge keeps growing for slower edges
(``miss:three-state-capacitance-window``).

Each check has unit tests with a case just past its limit, unequal values
in both orders wherever it picks a worst, and a missing or garbled input
that must fail. Each kind of figure that sign-off does not simulate again
is also compared at one point with a hand calculation or a second
simulation.

10.2 Reference Decks
--------------------

Reference decks set the transient step to about 1/200 of the run length
and ngspice's reltol to 1e-5. The unseen check runs every one of its decks
at that step and again at half of it, arcs and disable benches apart, and
takes the first divisor at which halving the step moves no delay by more
than 0.2%. Otherwise the divisor is doubled, up to three times, before the
check fails, and the run already made at the halved step serves as the
next divisor's. The timings at the passing divisor are the ones compared
with the tables. The reltol matters where a delay is near zero, because
the delay is then the difference of two crossing times: an enable delay of
sg13g2_ebufn_2 of 8.5 ps at tt_1p20V_125C moved by 0.59% at every halving
from 1/200 to 1/3200 with ngspice's default of 1e-3 (release run on the
source of 53abc76, stopped there), and by 0.008% from 1/1600 to 1/3200
with 1e-5. With 1e-5 the arcs take 1/200 at tt_1p20V_25C (largest move
0.104%) and at tt_0p40V_m40C (0.068%), and 1/400 at tt_1p20V_125C (0.112%),
and the disable benches take 1/400, 1/200 and 1/400 (0.127%, 0.066% and
0.054%) (unseen checks on the source of 2bdff90, of the committed
libraries and of the release library of 53abc76).

10.3 Sign-off
-------------

The sign-off command runs whole on each landing as
``signoff run signoff/ci.toml`` and at release on signoff/operandarcs.toml
through the release command of Section 15. Only a run whose last line is
SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that all that
failed stands on signoff/pending. signoff/ci.toml also requires the
committed samples lib/operandarcs_sg13g2_tt_1p20V_25C.lib and
lib/operandarcs_sg13g2_tt_0p40V_m40C.lib to equal the libraries just built.

signoff/pending is the one list of unmet figures, one row each, keyed by
its first word. Its locked copy may only be narrowed, and CI prints it. An
accuracy gate (kit median, unseen points, timed paths) never stands on it,
and the test command fails when such a row appears.

Planted faults are patches in tests/faults/ that the sign-off command
applies to a copy, each a [[fault]] entry added with the part it tests.
tie_off_side_input.patch ties side input B low while A toggles in the arc
enumeration. sg13g2_xnor2_1 then loses its A condition at B = 1 and its A
arc turns negative_unate, and sg13g2_nand2_1 loses its A arc. The entry's
command builds the patched tool in build-fault of the copy and runs the own
arcs check, which must fail and print "kit when B of A to Y combinational
not derived". It configures a new build folder because the copied build
folder's CMake cache names the original source tree, but it compiles
through the copy's build/ccache. ccache hashes paths below the source tree
relative to the build folder, so build-fault is placed at the top of the
copy, at the depth of build/. Only src/common/kit.cpp, which alone is given
the absolute folders, and the patched file are then compiled (Section 13).
The second fault drops one
transistor's series mismatch source in the solver, not in the draw table,
and must fail the sigma check (``unbuilt:fault-dropped-mismatch-source``).
It does not exist yet.

11. Report
==========

The report is not built (``unbuilt:report``). ``operandarcs report`` is to
write doc/report/ as reStructuredText with error histograms of the checks
and plots of sigma/mu against supply.

12. Chain Study
===============

The chain study is not built (``unbuilt:chain-100``). A chain of 100
sg13g2_nor3_2 with B and C tied low is solved as one sparse system for the
128 samples. Its stages alternate between falling and rising outputs, so
statistics are kept per stage index and edge. One stage's relative spread
is sqrt(mean of the stage variances) over the mean stage delay, and the
chain's must equal it divided by sqrt(100) within the chi-square interval
of Section 2. CI runs the chain bare at the two CI corners.

13. Budgets
===========

Budgets are counts multiplied by measured per-run costs, recomputed when a
count changes, and are given below.

.. list-table:: Budgets
   :header-rows: 1
   :widths: 55 45

   * - Item
     - Budget
   * - Solver against ngspice, same arc points run in one batch
     - at least 20 times faster in analysis time
   * - CI on 2 cores, with sign-off, own checks and fault runs
     - under 60 minutes, timed by .ci/run
   * - Release build, twelve corners, 128 samples on the ocv template
     - under 2 hours on 8 cores
   * - Memory
     - under 4 GB

The release run at ab8cc2d (``tests/release.sh`` with six workers pinned
to six cores, while a CI run used the other two and other runs shared two
of the six) took 5612 s without Monte Carlo. characterise took 3065 s for
the twelve corners, sweeping every table at -40 C, 25 C and 125 C anew
because the band table had changed the table key, the unseen check 1893 s,
the capacitance check 360 s, the tables, disable and paths checks 76 s and
the sign-off 133 s. The release run at af9ea27 took 5400 s, its
characterise 2282 s with tables swept by earlier runs. The release run at
be75ffd, with six workers pinned to six cores while a CI run used the
other two, took 2976 s: characterise 681 s, sweeping every table anew, the
unseen check 1828 s, the paths check 121 s, the capacitance check 142 s
and the sign-off 109 s. The release run at 4570f6f, on the same cores, took 3019 s:
characterise 659 s, the unseen check 1911 s, the paths check 130 s and the
capacitance check 148 s. The release run at 218fad6, on the same cores while
a CI run used the other two for its first 68 minutes, took 8754 s:
characterise 1917 s, sweeping every table anew, the unseen check 3326 s,
the paths check 1060 s with one path at a time, the capacitance check
1974 s and the sign-off 250 s. The CI run of 218fad6 on the other two cores
took 4092 s, its build 348 s against 163 s in the run of 5d38733, so every
step ran at about half the speed of that run. The release run at 92eddd2,
with six workers pinned to six cores while the other two ran unit tests
and a paths check for part of it, took 2523 s: characterise 620 s,
sweeping every table anew, the unseen check 1301 s, the paths check
122 s with the kit's library timed at tt_1p20V_25C, the capacitance check
273 s and the sign-off 105 s. It meets the budget of two hours on fewer
cores than the budget allows. The paths check has run its paths on the
workers since 2c303d3.

The speed budget is measured by hand with ``operandarcs benchmark``
(Section 13.1), and is not met yet (``miss:speed-benchmark``). Where an
estimate passes a budget, the solver's sample runs and the device sweeps
are cut first. A worker owns one run folder, and each ngspice run uses one
thread.

The CI run of 535f5d2 (``.ci/run`` on a fresh clone with an empty HOME,
pinned to two cores with ``taskset -c 6,7``, while the release run used six
of the other cores) passed in 1307 s. Its steps are given below, as the
test command prints them. Characterise swept the tables at 25 C to 1.35 V
and at -40 C to 0.55 V and solved both CI corners with the input edges of
Section 6.1 and the input capacitance of Section 9. The shares do not add
up to 100%, because the function, arcs and pending steps took under a
second each.

.. list-table:: CI steps on two cores, run of 535f5d2
   :header-rows: 1
   :widths: 40 15 15 30

   * - Step
     - Time (s)
     - Share
     - Counts
   * - install
     - 2
     - 0.2%
     - Debian packages, already present
   * - build
     - 152
     - 11.6%
     - 86 objects compiled, ccache empty
   * - unit and command tests
     - 43
     - 3.3%
     - 737 tests
   * - characterise
     - 266
     - 20.4%
     - 17 device tables swept, 2 corners, 8 cells
   * - tables check
     - 7
     - 0.5%
     - 22 tables
   * - unseen check
     - 508
     - 38.9%
     - 3 points per edge and state of every group, both corners
   * - disable, paths
     - 22
     - 1.7%
     - seven paths at each corner
   * - capacitance check
     - 29
     - 2.2%
     - every input pin and Z, both corners, with the reference stage
   * - decks, replay
     - 50
     - 3.8%
     - 128 samples per cell and corner
   * - sign-off
     - 228
     - 17.4%
     - of which 177 s the tie-off fault
   * - total
     - 1307
     - 100%
     - 

The run of 7426fcf on the same two cores took 2663 s, with 997 s for the
unseen check and 495 s for the sign-off, of which 386 s went to the
tie-off fault, whose compile hit none of its copy's cache. In the run of
535f5d2 the fault took 177 s. Both runs shared the machine with a release
run, so their step times differ by more than the changes between them.
At 4570f6f the two groups of sg13g2_xnor2_1 B left out at tt_0p40V_m40C
refine to 48 by 48 entries (9025 evaluations each, against 3969 at 32),
and the same command took 1414 s on the same two cores, characterise
301 s.

The same command at 9b02f26, which solved every merged side state, took
291 s to build and 1206 s to characterise, and was stopped during its
unseen check. Against the run of 2367c03 (2364 s, characterise 1013 s, the
unseen check 399 s, the sign-off 352 s), the sweeps and the fault compile
gave back what the default groups of Section 4 added. Those groups are
written at both corners since 37a25d4, and they nearly doubled the unseen
check, whose reference runs cover every state of every condition.

The Monte Carlo issues add the runs below. Each row gives the counts it is
built from. The solver's cost per transient is that of each cell and
corner in the characterise step of the run of 7426fcf
(doc/review_cases/monte_carlo_budget.py on its log), from 0.34 ms for
sg13g2_inv_1 at tt_0p40V_m40C to 18.58 ms for sg13g2_mux4_1 at
tt_1p20V_25C. These costs are thread CPU time and are lower than in the
run of f9d1856, in which own checks ran on four other cores beside the
characterise step. The ocv template holds 5 by 4 points at tt_1p20V_25C,
whose slew index has 8 entries, and 10 by 4 at tt_0p40V_m40C. The groups
sampled are every group with when and the one group of an arc without
conditions, 47 per corner (21 of sg13g2_a221oi_1 and 12 of sg13g2_mux4_1
among them).

.. list-table:: Monte Carlo estimate for CI on two cores
   :header-rows: 1
   :widths: 36 40 12 12

   * - Run
     - Counts
     - CPU s
     - Minutes
   * - solver samples on the ocv templates
     - 47 groups, 2 edges, 20 or 40 points, 128 samples, at each cell's
       cost per transient (sg13g2_mux4_1 2074 CPU s, sg13g2_a221oi_1
       1190 CPU s)
     - 3829
     - 31.9
   * - sample decks in ngspice at the sigma points
     - 128 samples of 5 cells at 2 corners, 1280 decks, at the CPU time of
       one deck of each as the decks check writes them at 2949e44 (5.69 s
       a sample at tt_1p20V_25C, 7.30 s at tt_0p40V_m40C), which carry every
       reference bench of the cell; not measured again with the input
       edges of Section 6.1, which lengthen every deck
     - 1663
     - 13.9
   * - solver samples of the sigma check
     - 6 arcs, 2 edges, 2 corners, 128 samples
     - 18
     - 0.2
   * - dropped-source fault
     - compile of one file and kit.cpp through the copy's cache (8 s and
       13 s for the two copies of the tie-off fault) and the sigma check's
       solver samples in both copies, the deck results being read from the
       copied build folder
     - 57
     - 0.5
   * - tail run
     - 4096 samples of sg13g2_nor3_2 at one point per corner
     - 28
     - 0.2
   * - 100-stage chain and contribution runs
     - 100 stages and 5-stage runs on both edges, 128 samples, 2 corners,
       scaled from one sg13g2_nor3_2 transient (the sparse solve of the
       chain is not measured)
     - 95
     - 0.8
   * - mapped design in Yosys, OpenSTA and ngspice
     - one design per corner, as the paths check (4 s) with a mapping
     - 30
     - 0.3
   * - total added
     -
     - 5720
     - 47.7

CI would then take about 92 minutes on two cores, over the budget of 60.
The cuts are ranked by these shares. The solver's samples are two thirds
of what the Monte Carlo issues add, and sg13g2_mux4_1 alone is 2074 CPU s
of them at 7.59 ms and 18.58 ms a transient, so the next cut is the
solver's cost per transient on sg13g2_mux4_1 and sg13g2_a221oi_1. The
sample decks come second, cut by decks that hold only the benches of the
sigma points (2 of the 12 benches of a sg13g2_mux4_1 deck). Of the
measured steps the unseen check is the largest, then the sign-off with its
fault compile, characterise and the build.

.. list-table:: CI wall time
   :header-rows: 1

   * - Run
     - Wall time
   * - ``.ci/run`` on a fresh clone of 4570f6f, empty HOME, pinned to two
       cores, intervals beyond the bound split up to 48 entries
     - 1414 s
   * - ``.ci/run`` on a fresh clone of 535f5d2, empty HOME, pinned to two
       cores, the input capacitance of Section 9 and seven paths
     - 1307 s
   * - ``.ci/run`` on a fresh clone of 7426fcf, empty HOME, pinned to two
       cores, tables timed with the input edges of Section 6.1
     - 2663 s
   * - ``.ci/run`` on a fresh clone of f9d1856, empty HOME, pinned to two
       cores, every default group written
     - 2220 s
   * - ``.ci/run`` on a fresh clone of main at 2367c03, pinned to two cores
     - 2364 s
   * - ``.ci/run`` on a fresh clone of main at a022bdb, empty HOME, pinned
       to two cores, with the decks and replay checks
     - 2402 s
   * - ``.ci/run`` on a fresh clone of main at ab8cc2d, the band tables
     - 2253 s
   * - ``.ci/run`` on a fresh clone of 36cb7f7, empty HOME, pinned to two
       cores, with both CI corners
     - 2768 s
   * - ``.ci/run`` on a fresh clone of main at f8828dc, empty HOME, pinned
       to two cores
     - 1372 s
   * - The same at fa78f43, with two cells
     - 778 s
   * - The same at 1e1c294, before the logic checks and the tie-off fault
     - 511 s
   * - ``.ci/run`` on a fresh clone of main at e491e72, empty HOME, pinned
       to two cores
     - 492 s
   * - The same at f127243
     - 497 s

Every build compiles through ccache, where it is installed, with its cache
in build/ccache. A fresh clone starts with an empty cache, so the main
build of CI is not shortened, but the sign-off's copies of the tree reuse
its objects. The time of the faults check, which runs the tie-off command on a clean copy and on the
patched copy, is given below with the run that made it. Both runs followed
``cmake --build build -j 2`` and ran ``signoff run signoff/ci.toml --only
faults``, each pinned to cores 6 and 7 with ``taskset -c 6,7``. The split
between the copies is taken from the times of the check's logs.

.. list-table:: Tie-off fault time on 2 cores
   :header-rows: 1
   :widths: 50 16 17 17

   * - Run
     - Faults check
     - Clean copy
     - Patched copy
   * - 2367c03, the tool built afresh in build/fault
     - 333 s
     - 165 s
     - 167 s
   * - afe45f8, through the copy's build/ccache
     - 22.5 s
     - 8 s
     - 13 s

A second run at afe45f8 took 20 s. The fault command was also run outside
the sign-off at afe45f8 on a copy of the tree and build/ at another absolute path,
pinned to the same cores, with the statistics of the copy's cache cleared
first. Without the patch it exited 0 with no arcs failure in 7.5 s, and 51
of its 52 compiles were cache hits, kit.cpp being compiled. With the patch
it exited 1 and printed the expected line in 12.2 s, and 50 of 52 were
hits, kit.cpp and src/logic/arcs.cpp being compiled.

13.1 Speed Benchmark
--------------------

``operandarcs benchmark`` times the solver and ngspice on the same arc
points of one cell (``--cell``, sg13g2_nor3_2 by default) at each corner of
the build plan. It is run by hand and never by CI or CTest, and it returns
0 whether or not the budget is met. The points are every side state of each
timing group's rise and fall edge, as characterise solves them, at the four
corners and the middle entry of the header's 7 by 7 delay template. These
five slew and load pairs are listed below. sg13g2_nor3_2 has six edges, so
each corner holds 30 points. Cells with three-state groups are refused,
because the batched deck cannot hold an output at the rail it leaves.

.. list-table:: Benchmark points
   :header-rows: 1

   * - Point
     - Slew (ns)
     - Load (pF)
   * - 1
     - 0.0186
     - 0.001
   * - 2
     - 0.0186
     - 0.3
   * - 3
     - 2.5074
     - 0.001
   * - 4
     - 2.5074
     - 0.3
   * - 5
     - 0.3294
     - 0.0648

The solver's figure is the CPU time of its analyses summed over the points,
taken on each worker's thread once the device tables are read. The ngspice
figure comes from one process that runs every point.
spice/arc_benchmark.sp places the cell once with each input on a source of
its own, and its .control block sets the sources and the load of each point
and runs a transient of its own. ``rusage time`` then prints the total
analysis time of all of them, which leaves out start-up and model loading.
Run lengths are settled beforehand in untimed rounds, as in the reference
decks, and the step is the run length over 200. A missing, repeated or
garbled time line is an error, and so is a point that does not converge or
settle in either tool, named by its point.

ngspice 45 reports its analysis time as elapsed time. Two copies of a
two-point sg13g2_nor3_2 deck run together on one core reported 0.43 to
0.45 s each, against 0.23 to 0.27 s for a copy run alone, while their CPU
time did not grow. A timed run whose analysis time passes the CPU time of
its whole process is therefore refused, and each tool runs three passes
(``--repeats``), of which the fastest counts. The ratio is ngspice's time
over the solver's.

The figures below were measured at 20319e2 by two runs of
``taskset -c 6,7 BUILD/operandarcs --build BUILD --workers 2 --pending
PENDING benchmark``. BUILD was a Release build of that commit whose device
tables were already swept, and PENDING a copy of signoff/pending without
the row ``ci:liberty:tt_0p40V_m40C/present``, because the build plan
otherwise leaves that corner out. Other processes shared the machine's
eight cores during both runs. In both runs the worst delay difference was
0.254 ps (1.18%) at tt_1p20V_25C, on the A rise at the smallest slew and
load, and 248 ps (0.61%) at tt_0p40V_m40C, on the A fall at the largest
slew and smallest load.

.. list-table:: Solver against batched ngspice, sg13g2_nor3_2, 30 points
   :header-rows: 1

   * - Run
     - Corner
     - Solver CPU (s)
     - ngspice analysis (s)
     - Ratio
   * - 1
     - tt_1p20V_25C
     - 0.066
     - 0.976
     - 14.75
   * - 1
     - tt_0p40V_m40C
     - 0.037
     - 0.858
     - 22.97
   * - 2
     - tt_1p20V_25C
     - 0.067
     - 0.935
     - 13.97
   * - 2
     - tt_0p40V_m40C
     - 0.040
     - 0.790
     - 19.62

The budget of 20 is missed at tt_1p20V_25C in both runs and met at
tt_0p40V_m40C in one of them. In run 2 the solver took 2.2 ms a point at
tt_1p20V_25C and 1.3 ms at tt_0p40V_m40C, and ngspice 31 ms and 26 ms.

14. Folders
===========

The repository folders are listed below. Built files go to the CMake build
folder, build/ in the test command, which git ignores. It holds the Liberty
files in lib/, the device tables in device/, the compiler cache in ccache/,
the Monte Carlo sample decks of the last decks check in decks/ and one
scratch folder per process in runs/PID-XXXXXX/. The files of a run folder (decks, ngspice
output, OpenSTA and Yosys logs) are kept for inspection, except the device
sweep folders, which are removed once their tables are built. Any run
folder whose process has ended may be deleted.

.. list-table:: Repository folders
   :header-rows: 1
   :widths: 20 80

   * - Folder
     - Contents
   * - src/
     - C++ modules of Section 1, one folder each
   * - spice/
     - deck templates for device sweeps, the device check, reference arcs,
       Monte Carlo samples and the kit's draws, pin charge, paths and the
       speed benchmark
   * - config/
     - variation.toml, the seed of the draw table
   * - sta/
     - Tcl for OpenSTA (library read and path delay)
   * - synth/
     - Yosys scripts (planned, not present)
   * - signoff/
     - sign-off configuration, locked limits files, pending list
   * - tests/unit/
     - unit tests, run by CTest
   * - tests/command/
     - command tests of bad inputs and of the logic checks, one CTest test
       per case
   * - tests/cases/
     - inputs written for the project, such as path netlists, the limits
       file of the ff run and the made-up release run files of release/
   * - tests/fixtures/
     - files taken from elsewhere
   * - tests/faults/
     - planted fault patches
   * - doc/
     - datasheet documents, design_review.rst with its review_cases/,
       report
   * - lib/
     - small committed Liberty samples

15. Commands
============

The tool finds the kit at $PDK_ROOT/ihp-sg13g2 and its deck templates,
Tcl and signoff/ folder in the source tree that it was built from. The
build and the commands are these.

::

   cmake -S . -B build && cmake --build build -j
   build/operandarcs characterise
   build/operandarcs check tables
   build/operandarcs check unseen
   build/operandarcs check paths
   build/operandarcs check capacitance
   build/operandarcs check function
   build/operandarcs check arcs --doc doc/arcs_vs_kit.rst
   build/operandarcs benchmark
   build/operandarcs --limits signoff/operandarcs.limits.toml release-doc \
       --report build/signoff/operandarcs/report.json \
       --unseen build/release/unseen.log --paths build/release/paths.log \
       --run TEXT --out doc/release.rst

characterise writes the Liberty of each corner of the build plan and
prints each timing group as it ends, the intervals left open, the device
lookups outside the grids, the groups and cells left out and the files
written.
The tables, unseen, paths and capacitance checks of Section 10.1 print the
worst figure of each corner and return 0 when all corners pass. The
function and arcs checks read the kit's SPICE, CDL and typical Liberty for
every cell of the limits file, run no program, print each difference and
return 0 when there is none. ``check arcs --write-doc FILE`` writes the
arcs document, and ``--doc FILE`` fails unless FILE equals it. benchmark
prints the speed figures of Section 13.1 for each corner. Every input is checked before the first
sweep or solve, and each bad input gives one line naming it
(OperandArcs Reliability, Section 2).

The release command is ``bash tests/release.sh``. It builds the tool,
characterises the twelve corners of signoff/operandarcs.limits.toml, runs
the tables, unseen, disable, paths and capacitance checks at each of them
with their printed output in build/release/, runs
``signoff run signoff/operandarcs.toml`` and then release-doc with the
commit, the date and the command as the run text. It writes the document
even when a check failed, so the failure stands in it, and returns non-zero
then. A characterise that fails stops it before any check.

release-doc writes the release datasheet doc/release.rst after a release
run, which saves the printed output of the unseen and paths checks and
leaves signoff's report.json. The document gives the run text (the command
and commit), signoff's verdict and version, the checks not run, one row per
corner of the limits file with its sign-off verdict, item counts, worst
unseen point, worst timed path and kit median error, and the rows of the
pending list that concern the release. Every corner must have a block in
both logs and items in the report, unless a row NAME:liberty:CORNER/present
leaves it out, and the report must then say that the corner has no lib.
The report must carry the limits file's name. A missing file, block, worst or
verdict line, or a figure that does not parse fails with the file and what
is missing, and nothing is written. The document is written under a
temporary name and renamed into place, and it needs no kit.

The options are given below with their defaults, which ``--help`` shows
as well.

.. list-table:: Options
   :header-rows: 1
   :widths: 15 85

   * - Option
     - Meaning
   * - --limits
     - locked limits file NAME.limits.toml (signoff/ci.limits.toml of the
       source tree)
   * - --pending
     - pending list naming what is left out (signoff/pending of the source
       tree)
   * - --build
     - build folder with device/, runs/ and lib/ (the CMake build folder);
       the source tree itself is refused, because its lib/ holds the
       committed sample
   * - --workers
     - workers of every command (OPERANDARCS_WORKERS, else the core count),
       a whole number from 1 to 4096
   * - --out
     - Liberty folder written by characterise (BUILD/lib), or the document
       written by release-doc (no default)
   * - --lib
     - Liberty folder read by check unseen, paths and capacitance (BUILD/lib)
   * - --cell
     - cell timed by benchmark (sg13g2_nor3_2)
   * - --repeats
     - timed passes of each tool in benchmark, the fastest counting (3)
   * - --report, --unseen, --paths
     - signoff's report.json and the saved output of check unseen and check
       paths of the release run, read by release-doc (no default)
   * - --run
     - text naming the release run's command and commit, written into the
       document by release-doc (no default)

PDK_ROOT names the folder of the kits. OPERANDARCS_SOURCE_DIR moves the
source tree, for a tool run from a copy.

The test command ``bash tests/run.sh`` builds the tool in Release, runs the
unit and command tests with CTest, characterises the CI corners, runs the
four checks and ``signoff run signoff/ci.toml``, prints the pending list and
fails when an accuracy gate stands on it. It prints the time of each step
and ends with the size of build/, the wall time and the count of passed and
failed steps. ``.ci/run``, the CI entry, installs the Debian
build packages, stops when ngspice, sta, yosys, signoff or PDK_ROOT is
missing, and calls the test command with the wall time counted from before
the installs.

16. Dependencies
================

The tool is C++17, built with CMake (3.25 or later) and g++ 12 at -O2
without -march=native. It uses Eigen 3.4 for the solver, Boost.Math for
distributions, CLI11 for the command line, toml++ for the limits files and
GoogleTest for unit tests, all from Debian packages that .ci/run installs.
ngspice 45 with the kit's OSDI models, OpenSTA (sta), Yosys and signoff are
used as installed on the machine.
