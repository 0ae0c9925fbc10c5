..
   ------------------------------------------------------------------
   reliability.rst  Bad inputs, their messages and their tests
   ------------------------------------------------------------------

=======================
OperandArcs Reliability
=======================

1. Design
=========

Every input that the tool reads is checked before the first sweep or solve,
in this order: the worker count, the build folder against the source tree,
the limits file with its kit key and corner names, the pending list,
PDK_ROOT, the model section and supply of each corner, the cells, the arc
rows of the pending list, the seed file of the decks and replay checks, the
programs that the command runs and the folders that it writes. A bad input stops the command with exit
status 1 and one line on standard error that names the input, its value and
what is accepted. Nothing is written to the build or output folder first.

Outputs are never left half written. A device table is written under a
temporary name in build/device/ and published by a rename. Every Liberty of
a run is written under a temporary name in the output folder and read by
OpenSTA and Yosys, and the files are renamed only when every corner has been
read and no arc misses without a pending row. A failed run removes its
temporary files and leaves the previous Liberty files as they were. Each
process keeps its scratch in a run folder of its own, build/runs/PID-XXXXXX,
so two runs at once share only the published tables.

A device table is rebuilt whenever it no longer matches what would make it.
Each file carries a deck key and a content checksum (OperandArcs Design,
Section 5). A key or checksum that differs, a short file or trailing bytes
are reported on one line that names the table file and the reason, and the
table is swept again.

2. Bad Inputs
=============

The nine inputs of the first table were filed against f127243 as defects,
each with what was seen. The issue that filed them counts 22 inputs tried,
of which 13 gave a clear error, and names only the nine. The second table
lists the inputs tried here besides those nine. The column f127243 gives
what the same test gave when it was run against the binary of f127243, with
its ``--build`` option turned into the variable OPERANDARCS_BUILD_DIR that
f127243 read. A case that had started device sweeps after 30 s was stopped
there and counts as a failure.

Command tests are the cases of tests/command/bad_inputs.sh, run by CTest as
``BadInput.CASE``. Each runs the built tool in a scratch folder and checks
the exit status, the words of the message and that no file was written.
Unit tests are named as ``Suite.Test``. They call functions or arguments
that f127243 lacks (such as the process of a device table or the staged
Liberty), so they do not build against it. Where a row has only unit tests,
its f127243 column gives what the issue reported, and that was not run again
here. The third table holds two inputs found at review of 2367c03, and its
column 2367c03 was made in the same way with the binary of 2367c03.

2.1 Defects Filed Against f127243
---------------------------------

The defects, what each gives now and the tests that cover them are listed
below.

.. list-table:: Defects filed against f127243
   :header-rows: 1
   :widths: 4 18 18 32 28

   * - No.
     - Input
     - f127243
     - Now
     - Test
   * - 1
     - limits file with ``kit = "nokit"``
     - started sweeps, stopped after 30 s
     - ``FILE: kit = "nokit" is not supported; OperandArcs supports
       ihp-sg13g2``
     - BadInput.kit_nokit, Limits.UnsupportedKitFailsNamingKeyValueAndKits
   * - 2
     - a corner with ``process = "ff"``
     - reported by the issue: a library equal to tt, every deck loading
       mos_tt
     - the device sweep, charge and check decks load mos_ff, as the
       reference and capacitance decks did, and tables are cached per
       process (Section 3)
     - DeviceDecks.FfDecksUseFfSection, TablesCheckDeck.ProcessSection,
       DeckAssembly.CornerProcessPicksItsSection,
       DeviceLibrary.CacheNameCarriesProcessAndTemperature, run of
       Section 3
   * - 3
     - 8 bytes overwritten inside a device table
     - reported by the issue: accepted
     - ``device table FILE: content checksum differs; sweeping it again``
     - DeviceLibrary.DamagedFilesAreReportedAndRebuilt
   * - 4
     - a device table cut to half its size
     - reported by the issue: swept again without a word
     - the same line, with the reason that the file is short
     - DeviceLibrary.DamagedFilesAreReportedAndRebuilt
   * - 5
     - ``OPERANDARCS_WORKERS=abc``, with any command or ``--help``
     - uncaught exception, exit 134
     - ``OPERANDARCS_WORKERS=abc is not a worker count (a whole number from
       1 to 4096)``
     - BadInput.workers_env_abc, BadInput.workers_env_abc_help,
       Workers.CountFromTextIsStrict
   * - 6
     - sta missing from PATH
     - started sweeps, stopped after 30 s. The issue reports an error after
       the work, with the Liberty left in the output folder.
     - ``sta was not found on PATH`` before any work. A reader that fails on
       the written file leaves the previous Liberty untouched and no new one.
     - BadInput.sta_missing, FlowPublish.FailedReadKeepsPreviousLibrary,
       FlowPublish.LaterCornerFailureKeepsEveryPreviousLibrary
   * - 7
     - an output folder that cannot be written
     - started sweeps, stopped after 30 s. The issue reports the error after
       the work.
     - ``output folder DIR cannot be made: Not a directory`` before any work
     - BadInput.out_not_writable
   * - 8
     - two ``characterise`` runs at once on an empty cache
     - both failed on a garbled raw file in the shared
       build/runs/device/wN (Section 3.1)
     - run folders of their own and tables published by rename; both runs
       write the library of one run
     - DeviceLibrary.TwoLibrariesPublishTheSameTables, run of Section 3
   * - 9
     - a refinement interval still open at the point-count limit
     - reported by the issue: printed, exit 0, table written
     - an arc whose open interval misses by more than 5% and 2 ps is left
       out of the library. With a pending row ``arc:CELL/CORNER/PIN/OUTPUT``
       the run passes and prints the miss. Without one it prints the row to
       add and publishes nothing (exit 1). A miss within the bound is
       printed with its figure.
     - OpenIntervalBound.*, FlowArcRows.UnconvergedGroupIsLeftOut,
       FlowArcRows.OpenWithinBoundKeepsGroupWithItsFigure

2.2 Further Inputs
------------------

The further inputs tried here are listed below. Twelve of them gave a clear
error at f127243 as well and have a command test now, so that they stay
clear.

.. list-table:: Further bad inputs
   :header-rows: 1
   :widths: 4 18 18 32 28

   * - No.
     - Input
     - f127243
     - Now
     - Test
   * - 10
     - limits file without a ``kit`` key
     - started sweeps, stopped after 30 s
     - ``FILE: no kit key``
     - BadInput.kit_missing, Limits.MissingKitFails
   * - 11
     - a corner with ``process = "nokit"``
     - started sweeps, stopped after 30 s
     - ``corner NAME: process nokit: .../cornerMOSlv.lib has no section
       mos_nokit (it has mos_tt, ..., mos_fs_mismatch)``
     - BadInput.process_nokit, DeviceDecks.ProcessMissingFromKitFails,
       DeckAssembly.CornerProcessPicksItsSection,
       DeviceLibrary.ProcessMissingFromKitFails,
       TablesCheckRun.ProcessMissingFromKitFails
   * - 12
     - a corner with ``vdd = 0.0``
     - started sweeps, stopped after 30 s
     - ``corner NAME: vdd 0 V is not a supply``
     - BadInput.corner_zero_vdd
   * - 13
     - a corner with ``vdd = 2.5``, above the device tables
     - started sweeps, stopped after 30 s
     - ``corner NAME: vdd 2.5 V is above the device tables, which end at
       1.35 V at most and must reach 0.15 V above the supply``
     - BadInput.corner_vdd_above_tables
   * - 14
     - ``--workers 0``
     - started sweeps, stopped after 30 s
     - ``--workers=0 is not a worker count (a whole number from 1 to 4096)``
     - BadInput.workers_option_zero, Workers.CommandLineCountServesEveryCheck
   * - 15
     - ngspice missing from PATH, ``check tables``
     - ``ngspice exited with status 32512`` after the check had started
     - ``ngspice was not found on PATH`` before any work
     - BadInput.ngspice_missing, SpiceRun.MissingNgspiceFails
   * - 16
     - yosys missing from PATH
     - started sweeps, stopped after 30 s
     - ``yosys was not found on PATH`` before any work
     - BadInput.yosys_missing
   * - 17
     - a build folder below a file
     - ``filesystem error: cannot remove: Not a directory`` on a raw file
     - ``build folder DIR cannot be made: Not a directory``
     - BadInput.build_not_writable
   * - 18
     - the source tree as build folder, whose lib/ holds the committed
       sample
     - started sweeps, stopped after 30 s
     - ``the build folder DIR is the source tree, whose lib/ holds the
       committed sample``
     - BadInput.build_is_source
   * - 19
     - ``--help``
     - no defaults shown, PDK_ROOT and OPERANDARCS_WORKERS not named
     - every default and both variables shown
     - BadInput.help_defaults
   * - 20
     - a pending row ``arc:`` that names no timing group, is garbled, has
       no reason or is given twice
     - not read
     - ``PENDING:LINE: arc:KEY names no timing group of CELL, so the row
       must be removed`` and the like
     - BuildPlan.BadArcRowsFailNamingTheRow, FlowArcRows.RowNamingNoGroupFails
   * - 21
     - a pending row ``arc:`` whose arc passes
     - not read
     - ``PENDING:LINE: arc:KEY passes, with no open interval beyond the
       bound, so the row must be removed``
     - FlowArcRows.RowNamingPassingGroupIsStale
   * - 22
     - a limits file that does not exist
     - clear error
     - ``FILE:0: File could not be opened for reading``
     - BadInput.limits_missing
   * - 23
     - a limits file with a TOML error
     - clear error
     - ``FILE:3: Error while parsing key-value pair``
     - BadInput.limits_garbled
   * - 24
     - a limits file not named NAME.limits.toml
     - clear error
     - ``FILE: a limits file is named NAME.limits.toml``
     - BadInput.limits_name
   * - 25
     - a corner without ``vdd``
     - clear error
     - ``FILE: a corner lacks name, process, vdd or temp``
     - BadInput.corner_without_vdd
   * - 26
     - a cell that the kit lacks (sg13g2_nokit_1)
     - clear error
     - ``.../sg13g2_stdcell.spice: no cell sg13g2_nokit_1``
     - BadInput.cell_unknown
   * - 27
     - a pending list that does not exist
     - clear error
     - ``cannot read pending list FILE``
     - BadInput.pending_missing
   * - 28
     - a pending row naming a corner that the limits file lacks
     - clear error
     - ``corner nokit_corner is not in the limits file``
     - BadInput.pending_unknown_corner
   * - 29
     - a pending row naming a cell that the limits file lacks
     - clear error
     - ``PENDING:1: cell sg13g2_nokit_1 is not in FILE``
     - BadInput.pending_unknown_cell
   * - 30
     - PDK_ROOT not set
     - clear error
     - ``PDK_ROOT is not set``
     - BadInput.pdk_root_unset
   * - 31
     - PDK_ROOT without ihp-sg13g2
     - clear error
     - ``kit file not found: DIR/ihp-sg13g2``
     - BadInput.pdk_root_wrong
   * - 32
     - ``check unseen`` with a Liberty folder that lacks the corner's file
     - clear error
     - ``no Liberty for tt_1p20V_25C: FILE``
     - BadInput.lib_without_liberty
   * - 33
     - no subcommand
     - clear error
     - ``A subcommand is required``
     - BadInput.no_subcommand
   * - 34
     - ``benchmark --cell`` naming no kit cell
     - no benchmark command
     - ``.../sg13g2_stdcell.spice: no cell sg13g2_nokit_1``
     - BadInput.benchmark_cell_unknown
   * - 35
     - ``benchmark --cell sg13g2_ebufn_2``, a cell with three-state arcs
     - no benchmark command
     - ``sg13g2_ebufn_2: TE_B to Z three_state_enable has no batched ngspice
       bench``
     - BadInput.benchmark_three_state, FlowBenchmark.ThreeStateGroupFails

2.3 Inputs Found Against 2367c03
--------------------------------

A corner is named from its own process, vdd and temp, as in tt_0p40V_m40C
(OperandArcs Design, Section 3), and config/variation.toml holds the seed
alone. Both inputs below had been taken without a word. The cases of rows
11 to 13 now rename their corner to agree with the edited process or
supply, so that each still reaches its own check.

The two inputs, what 2367c03 gave and what the tool gives now are listed
below.

.. list-table:: Inputs found against 2367c03
   :header-rows: 1
   :widths: 4 18 18 32 28

   * - No.
     - Input
     - 2367c03
     - Now
     - Test
   * - 36
     - ``samples = 0`` added to config/variation.toml
     - ignored. ``check decks`` with the committed Liberty files printed
       seed 20261221 and 128 samples and passed (exit 0). The command tests
       stop later, at ``no Liberty for tt_1p20V_25C``.
     - ``FILE: samples = 0 is not a key of the variation file, which takes
       seed only``, from ``check decks`` and ``check replay``. A missing or
       garbled file gives ``FILE:`` and its TOML error. The seed alone
       passes.
     - BadInput.variation_unknown_key,
       BadInput.variation_unknown_key_replay,
       BadInput.variation_seed_alone, BadInput.variation_garbled,
       BadInput.variation_missing, Draws.UnknownVariationKeyFailsNamingIt,
       Draws.SeedAloneIsRead, Draws.GarbledVariationFileFails
   * - 37
     - corner tt_0p40V_m40C with ``vdd = 0.3``, with 0.41, with
       ``temp = 40``, named tt_0p40V_40C at -40 C, or named tt_low
     - accepted under the old name. Each ``characterise`` case gave no
       error in 30 s and was stopped. ``check decks`` read
       lib/operandarcs_sg13g2_tt_0p40V_m40C.lib as the 0.3 V corner and
       failed only on its nom_voltage.
     - ``FILE: corner tt_0p40V_m40C disagrees with vdd = 0.3; the name must
       be tt_0p30V_m40C``, and the same for temp and process. A supply that
       is not in hundredths of a volt or a temperature that is not whole
       cannot be named and is refused.
     - BadInput.corner_name_vdd, BadInput.corner_name_vdd_last_digit,
       BadInput.corner_name_temp_sign, BadInput.corner_name_sign_dropped,
       BadInput.corner_name_garbled, BadInput.corner_name_missing,
       CornerName.*

Every check that times an edge reads the input edges from the library it
checks (OperandArcs Design, Section 6.1). The library input below had been
timed with straight ramps, whatever edge its tables were made with.

.. list-table:: Input found against 9237694
   :header-rows: 1
   :widths: 4 18 18 32 28

   * - No.
     - Input
     - 9237694
     - Now
     - Test
   * - 38
     - ``check unseen --lib`` on the committed samples with their
       normalized_driver_waveform groups and pin attributes taken out
     - read, and compared with ngspice runs of straight ramps
     - ``FILE: no normalized driver waveform, so the input edge of its
       tables is unknown``. A pin that names no waveform or another one
       than the first input pin, a waveform that no group gives, and a row
       of another shape are errors of the reader that name the file.
     - BadInput.lib_without_driver_waveform,
       LibertyReadBack.DriverWaveformProblemsFail

3. Runs
=======

Two rows need whole runs, which are too long for a CI step because each
sweeps every device table. They were run once with the tool built at
977d15f, the merge of the device-table work, and their results are given
below. Later commits changed the folder probes, the temporary-file writer
and the section lookup of the reference decks, not the sweeps, the tables
or the solver, and the CI run at 1e1c294 wrote the same tt library.

3.1 Two Runs at Once
--------------------

Two ``characterise`` processes were started at once on one empty build
folder, each with two workers pinned to two cores of its own and with an
output folder of its own. Both swept all six tables, since neither found
them, and both published them by rename. Both exited 0, and both libraries
equal the committed sample lib/operandarcs_sg13g2_tt_1p20V_25C.lib byte for
byte, which is the library of one run. build/runs/ held one folder per
process (named by the two process IDs) and no device sweep folder, and
build/device/ held the six tables and no temporary file. The same two runs
of f127243 are given in the table below beside them.

.. list-table:: Two characterise runs on one empty build folder
   :header-rows: 1

   * - Code
     - Result
   * - f127243
     - both exit 1 with ``charge sweep has 46 AC plots, expected 24``,
       because both processes appended AC plots to the same raw file in the
       shared build/runs/device/wN
   * - 977d15f
     - both exit 0, both libraries equal to the committed sample

3.2 An ff Corner
----------------

tests/cases/ff.limits.toml holds one corner, ff_1p20V_25C, with
sg13g2_nor3_2 and sg13g2_buf_8. ``characterise`` was run with it on an empty
build folder. It swept six tables named ``..._ff_t25.table`` and wrote a
library in which every table is faster than tt at the same supply and
temperature. The ratio of the ff value to the tt value at the first and the
last point of each table (slew 0.0186 ns and 1 fF, slew 2.5074 ns and
300 fF, points that both grids share) is given below.

.. list-table:: ff against tt, ratio of table values
   :header-rows: 1

   * - Tables
     - First point
     - Last point
   * - cell_rise, both cells
     - 0.79 to 0.85
     - 0.79 to 0.83
   * - cell_fall, both cells
     - 0.82 to 0.88
     - 0.79 to 0.84
   * - rise_transition, both cells
     - 0.79 to 0.86
     - 0.82 to 0.87
   * - fall_transition, both cells
     - 0.82 to 0.92
     - 0.91 to 0.96

The issue filed against f127243 reports that an ff corner gave a library
equal to tt there, because every device deck loaded mos_tt whatever the
corner's process. That run was not repeated here.
