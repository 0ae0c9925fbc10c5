..
   ------------------------------------------------------------------
   mismatch.rst  Kit mismatch terms, draw table and sample decks
   ------------------------------------------------------------------

====================
OperandArcs Mismatch
====================

1. Kit Mechanism
================

The SG13G2 kit on this machine puts transistor mismatch in the
mos_<process>_mismatch sections of
libs.tech/ngspice/models/cornerMOSlv.lib. Section mos_tt_mismatch sets the
same process parameters as mos_tt and includes two files.
sg13g2_moslv_mismatch.lib holds the spreads as .param lines, and
sg13g2_moslv_mod_mismatch.lib holds the subcircuits sg13_lv_nmos and
sg13_lv_pmos. Each subcircuit's PSP instance draws four instance
parameters with ngspice's agauss(nominal, spread, sigma). The sigma
argument is (mm_ok != 1 ? 0 : 1) and mm_ok defaults to 1, so the spread is
one standard deviation. The terms as read on this machine are listed
below.

.. list-table:: Mismatch terms of mos_tt_mismatch
   :header-rows: 1
   :widths: 16 16 22 22 24

   * - Term
     - agauss nominal
     - NMOS spread
     - PMOS spread
     - Scaling
   * - delvto
     - 0 V
     - 3.9 mV
     - 2.2 mV
     - over sqrt(m·l·w·1e12)
   * - factuo
     - 1
     - 0.005
     - 0.0033
     - over sqrt(m·l·w·1e12)
   * - w
     - w
     - 4 nm
     - 4 nm
     - none
   * - l
     - l
     - 2 nm
     - 2 nm
     - none

In the scaling, m, l and w are the subcircuit's own parameters in metres,
w being the total width over all fingers, so the divisor is the square
root of the gate area in µm². XN0 of sg13g2_nor3_2 (w 1.48 µm, l 130 nm)
thus has a delvto sigma of 3.9 mV / sqrt(0.1924) = 8.89 mV, and XP0
(w 2.24 µm) 2.2 mV / sqrt(0.2912) = 4.08 mV. Each branch of a subcircuit
(rfmode, odd and even finger counts) draws the terms the same way.

ngspice evaluates every agauss call when it reads the deck, with a
generator that no deck statement has seeded yet, and the command
mc_source reads the deck again and draws anew. ``.options seed`` seeds the
first reading but also every mc_source, which then repeats the same draws.
``setseed N`` in the control section followed by mc_source before each run
gives draws that differ from run to run and repeat from one process to the
next. The drawn values of an instance are read back with
``print @n.xb0.xn0.nsg13_lv_nmos[delvto]`` (and factuo, w, l).

OperandArcs parses the section, its included files, the four .param spreads
of each type and the agauss call of each term at run time, and never
retypes them. A section, file, parameter or call that is missing, garbled,
drawn differently in two branches, or of another form than
agauss(nominal, spread[/sqrt(m*l*w*1e12)], (mm_ok != 1 ? 0 : 1)) stops the
run with a message that names it. The unit tests change one spread in a
copy of the kit files and see the parsed value follow
(KitMismatch.SpreadFollowsTheFile), and remove or garble a term, a
parameter and a sigma argument (KitMismatch.MissingTermFailsByName,
KitMismatch.MissingSpreadParameterFailsByName,
KitMismatch.GarbledTermFailsByName).

2. Draw Table
=============

The project draws the four terms itself. Each draw is a standard normal
value of a counter-based generator (Philox4x32-10, cosine branch of
Box-Muller) whose key is the seed and whose counter holds the sample, the
term and a 64-bit hash of the instance path and the transistor name. A
draw therefore depends on nothing else, so adding a cell or a transistor
changes no other draw and the table is the same for every worker count.
The instance path is empty for a cell characterised alone and names the
stage in a chain or path, so two instances of one cell never share a
draw. Cells characterised alone share the empty path, and a transistor
name (XN0, say) draws the same normal values in each of them, which never
meet in one circuit.

The seed is 20261221, set in config/variation.toml. There are 128 samples
numbered 1 to 128, and sample 0 holds the nominal values. The file holds
the seed alone, and any other key is an error, because a key such as
``samples`` would otherwise be ignored while the count stays at 128. A term's value
is its agauss nominal plus the kit's sigma for that transistor times the
draw: delvto in volts, factuo as a factor, w and l in metres. The decks
check writes the table of each corner to build/decks/<corner>/draws.txt,
one line per sample and transistor.

3. Sample Decks and the Decks Check
===================================

Each sample is written as its own ngspice deck from spice/mc_sample.sp. A
deck loads the corner's nominal section (mos_tt), the kit's cell netlist,
every reference testbench of that sample from spice/arc_reference.sp, and
a control section that alters delvto, factuo, w and l on every transistor
instance of every bench before the transient, so any sample reruns alone.
In the decks check each cell gets one bench per combinational timing
group of the corner's Liberty, at the first unseen point of its cell_fall
table with the first side state that makes the output fall. The decks of
the last check stay in build/decks/<corner>/<cell>/sample_NNN.sp.

The own ``decks`` check reads the written decks back and checks them by
their text alone.

* Every cell instance carries exactly one alter line of each term on each
  transistor of the cell, before the transient, and one value per
  transistor within a deck.
* The deck loads a nominal section and is headed as its own sample.
* Each term's 128 values on each transistor have a root mean square
  deviation about the agauss nominal inside the chi-square interval of
  the kit's sigma, with 128 degrees of freedom because the mean is known.

The interval's level is set so that a correct table passes the whole run
with 99% probability. The eight CI cells hold 104 distinct transistor
terms (transistor names times four terms), and the corners and cells
that share a name repeat the same draws, so each test runs at
0.99^(1/104) = 0.999903, which gives 0.7646 to 1.2501 of the kit's
sigma. An interval at 95% for each of those tests would fail a correct
table in nearly every run. Unit tests put a spread just inside and just
outside each end, remove an alter line, garble a line, a value, the
section and the sample heading, and move an alter after the transient
(DeckAudit.*).

The decks check of the configured seed passes at both CI corners, the
furthest term being XP2 delvto at 1.1305 of the kit's sigma. Audited in
memory on the 50 seeds after it (20261222 to 20261271) at tt_1p20V_25C,
50 of 50 tables pass (``operandarcs check decks --other-seeds 50`` at
c2817e0). The plan's audit at 95% per transistor failed about one correct
draw in twenty.

4. Kit-Draws Replay
===================

The decks apply the terms by alter on the nominal section, and the replay
ties that to the kit's own agauss draws. At each CI corner ngspice first
runs sg13g2_nor3_2 A rise to Y fall at the first unseen point of the
corner's Liberty on the nominal section, through the reference runner,
which settles the output and tightens the run. A kit deck runs its
samples in sequence at one length and step, so every kit and replay run
then takes three times the time by which that nominal output edge has
ended, at a step of a hundredth of that time. ngspice runs the point 128
times on the corner's mismatch section, in eight decks of 16 runs from
setseed 20261221 to 20261228, and prints every instance's drawn delvto,
factuo, w and l after each run (spice/mc_kit.sp). Each run's values are
then written into a sample deck on the nominal section and run again, once
with all four terms and once with delvto alone and the other three at
their nominal values. A replayed delay must lie within 5% or 2 ps of the
kit's run, whichever is larger. A kit run or replay whose output does not
settle, or a measure or drawn term that was not printed, fails the check
by name.

The figures below come from ``operandarcs check replay`` on the CI
libraries at 31ffc95, run twice with the same result. The replay equals
the kit's runs to print precision at every sample.

.. list-table:: Kit-draws replay of sg13g2_nor3_2 A to Y fall
   :header-rows: 1
   :widths: 16 12 11 13 12 12 12 12

   * - Corner
     - Slew
     - Load
     - Nominal delay
     - Worst sample
     - Sigma, kit runs
     - Sigma, delvto alone
     - Added by factuo, w, l
   * - tt_1p20V_25C
     - 77.1 ps
     - 46.74 fF
     - 102.373 ps
     - 25, 0.000
     - 1.988 ps
     - 1.794 ps
     - 10.9%
   * - tt_0p40V_m40C
     - 1.885 ns
     - 46.74 fF
     - 84.629 ns
     - 113, 0.000
     - 27.266 ns
     - 26.589 ns
     - 2.5%

The worst sample is the one with the largest error over the allowance of
5% or 2 ps, given as its number and that ratio. The script of the second
review case (doc/review_cases/mismatch_sigma.py, with ``--load 46.74
--slew 0.0771`` at 1.2 V) was run at the same point with 128 draws of its
own. It gave a nominal delay of 102.380 ps, a sigma of 1.870 ps with all
four terms and 1.762 ps with the threshold term alone, and a share of
8.7% (5.4% to 13.9%) from its single-term sets, which holds the 10.9%
above. At its own point, 10 fF, it measured 4.9% (3.0% to 7.9%) at 1.2 V
and 1.7% (1.1% to 2.8%) at 0.4 V and -40 C.

The decks that the decks check writes take the first run length of each
point and are audited, not run. The sigma check, which runs them, is not
built yet (``unbuilt:sigma-check``), and its decks will take their lengths
from settled nominal runs as the replay does.
