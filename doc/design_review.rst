Design review
=============

The plan's design review found twelve faults, R1 to R12, and a second reading of the plan
and the specification found three more cases. Each row below gives the case, its severity,
the fix and what covers it: a test in tests/ (run by ``make test``), a row of
signoff/dac8.toml (run by ``signoff run signoff/dac8.toml``) or a recorded run from the
section below. A rule is stated once, in the dac8 description, and the table points to it.
Severity is high where the block or CI fails outright, medium where a fault can pass a
check unseen, and low where only run time is at stake.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - ID
     - Case
     - Severity
     - Fix
     - Covered by
   * - R1
     - CI does not fit in 60 minutes on 2 cores: 45 corners of dc, settle and supply and 40
       dc samples, then the short-MSB fault, take about 85 minutes.
     - high
     - A 2-core budget per phase, caps of 20 s (dc), 45 s (settle) and 10 s (supply, zout) a
       run on the extracted core, multi-finger switch cells, the stretch rows at three
       corners and the short-MSB fault on dnl_typical alone. The extraction is written in one
       order for one layout, so every clone simulates the same netlist (dac8 description,
       Extraction). The dc deck leaves the compatible mode after the deck is read and applies
       each code twice, held and then free, in an order that moves one bit or one segment a
       step (dac8 description, Static testbenches).
     - .ci/run prints the time of each phase (recorded runs, CI phase times). The 2-core run
       of commit 7d40187 took 2821 s, and that of 7a6c3d2, with the canonical extraction and
       the dc deck of two points a code, 2615 s (dc runs 17 to 67 s, median 26 s). With the
       NAND latch that settling needed, a dc run took 25 to 202 s (median 73 s with eight
       side by side, full signoff run of 654b3a7). The dc deck now holds both outputs while
       each code flips and writes a second value without the hold, and the two 2-core runs of
       5be0eb1 took 2339 and 2300 s (dc runs 14 to 51 s, median 21 s; recorded runs, CI
       phase times, and The dc sweep on the extracted core). Every dc run still falls into
       gmin stepping 1 to 11 times (signoff/pending, todo:bench:dc_gmin_stepping). On a
       machine whose dc runs took a median of 39.5 s with the same deck, the 2-core run of
       942c6b8 took 3843 s (signoff/pending, todo:budget:ci_time).
   * - R2
     - Headroom ignores the switch gate at vdd, so designs whose source or cascode leaves
       saturation at ss, -40 C, 1.08 V pass the rule.
     - high
     - Headroom is the smaller VDS - VDSAT of source and cascode, at least 50 mV each, from
       ngspice operating points at code 255 with the switch gate at vdd and outp at vdd -
       275 mV, at every corner (dac8 description, Sizing).
     - tests/test_unitcell.py::test_squeezed_cascode_fails_the_rule, cases 0.1 mV on each
       side of the rule and test_table_estimate_against_operating_point. Own rows
       unit_current and unit_droop at every corner after extraction. The worst margin of the
       committed sizes is 57.6 mV at fs_m40C_1v08 (designs/dac8/report.md).
   * - R3
     - INL yield from 20 samples: a candidate with 2 % unit spread passes 20 fixed samples
       often enough to be picked, and then fails signoff's 40.
     - high
     - The source is sized for 0.7 of the spread bound 1 / (2 C sqrt(2^8)) = 0.95 % and
       checked against that target at the operating point (dac8 description, Sizing). The
       200-copy constraint and the DAC-level yield estimate come with the cell front and
       the DAC front.
     - tests/test_unitcell.py (sigma bound by hand, target cases at 0.999 and 1.001),
       tests/test_kit.py::test_lvt_avt, own row unit_mismatch (1.34 %, the bound times
       sqrt 2, 0.928 % for the committed sizes) and
       tests/test_unit_figures.py::test_pair_spread_against_pelgrom (recorded runs, Pelgrom
       spread of the unit pair). Not built yet: the cell front and the DAC front.
   * - R4
     - A behavioural model with rise and fall exchanged passes, because both edges settle
       with the same load time constant.
     - medium
     - Step-by-step comparison with sign, each tolerance below half the rise-fall
       difference.
     - Not built yet: the behavioural model stage, with the swapped-edges fault.
   * - R5
     - The merge takes yield's sense from the INL row and keeps the worse point.
     - medium
     - Every objective declares its sense in code.
     - Not built yet: the DAC front and merge, with the swapped min and max fault.
   * - R6
     - A failed point with NaN objectives survives the merge.
     - medium
     - A failed evaluation is a constraint violation, never NaN.
     - Not built yet: the cell front and the DAC front.
   * - R7
     - Settling can never read above its limit, because the final value was read at the end
       of a short window.
     - high
     - Final level from an operating point in the same deck, a 30 ns window and no value
       unless the step ends in the band (dac8 description, Settle testbench).
     - tests/test_settle.py (19 and 21 ns in both step orders, a step that never happens,
       one that stops at 85 %, end offsets of 0.45 and 0.55 LSB, a latch that lets the code
       through before its edge, and a first-order step against tau ln 256),
       test_deck_on_a_stand_in_against_hand (5.545 ns against 1 ns x ln 256), and the
       settling row at every corner (12.65 ns at sf_m40C_1v08 on the schematic).
   * - R8
     - A native cascode at L = 1 um stops ngspice, because the kit models nfet_03v3_nvt only
       from 0.5 to 0.908 um.
     - medium
     - Search bounds per device type, checked against the kit's bins when tersize.toml is
       read.
     - tests/test_settings.py::test_native_cascode_of_1um_stops_size_before_any_simulation,
       test_bounds_on_the_bin_edges_pass and test_bounds_past_the_bins_fail. Both _nvt cells
       pass drc, lvs and pex, and own rows unit_nvt_current and unit_nvt_droop simulate
       them at every corner.
   * - R9
     - One ngspice process per generation of the cell front needs about 19 GB and 17
       minutes on one core.
     - low
     - One deck per individual, side by side, with the spread cached by source.
     - Not built yet: the cell front.
   * - R10
     - The DAC front and the corner loop cost hours on 8 cores.
     - low
     - Enumerated cell-front points screened at the nominal corner, and only the chosen point
       at 45 corners after each loop run.
     - Not built yet: the DAC front and the corner loop.
   * - R11
     - A stage killed halfway leaves an output that is then reused as complete.
     - medium
     - Each stage builds into a temporary folder, renamed when complete, keyed by a hash of
       its inputs, the kit's models, ngspice's version and tersize's source.
     - tests/test_flow.py::test_interrupted_stage_leaves_nothing_to_reuse and
       test_killed_stage_leaves_only_a_partial_folder_that_is_not_reused.
   * - R12
     - The CACE fallback hides a failed simulation, because it cannot tell a CACE that will
       not start from a simulation that failed.
     - medium
     - Only a CACE that cannot start (import error, or its reader refusing the datasheet or
       the kit) selects the own driver, the run says so, and a failed simulation is an error
       in either driver. Under CACE the ngspice log of every run is read as well, because
       CACE 2.13 passes a run whose ngspice reports an error after writing its data file
       (dac8 description, Characterization).
     - tests/test_driver.py: test_failed_simulation_under_cace_fails_and_does_not_fall_back
       (a run that reports an error after its data file, which CACE alone passes, and a
       missing model file), test_cace_that_cannot_be_imported_selects_the_own_driver,
       test_datasheet_that_cace_refuses_selects_the_own_driver,
       test_kit_that_cace_refuses_selects_the_own_driver_which_then_fails and
       test_garbled_datasheet_fails. Both drivers print the same figures for the divider
       case at tt, 27 C and 1.2 V (test_both_drivers_give_the_same_figures_at_tt_27C_1v20)
       and wrote identical data files for supply_current and full_scale at tt_27C_1v20
       (recorded runs, Both drivers at tt_27C_1v20).
   * - latch hold
     - The dc testbench keeps clk high and the dynamic testbenches change the code while clk
       is low, so a latch that never holds reads small, passing figures.
     - medium
     - An own row at every corner that the held level stays within 0.5 LSB while every d bit
       is inverted (dac8 description, Latch hold row).
     - Own row latch_hold at every corner from the settle testbench, 0.106 LSB at
       ff_m40C_1v08 on the schematic. tests/test_settle.py
       test_hold_excursion_on_each_output (0.49 and 0.51 LSB on each output) and
       test_deck_on_a_stand_in_with_transparent_lower_latches (both steps pass, and the hold
       error reads 127 LSB).
   * - outn rows
     - Every row of the specification is taken at outp, so a segment whose outn switch never
       conducts leaves outn 8 LSB off with every row passing.
     - medium
     - The dc deck writes ioutn, and own rows inl_outn, dnl_outn and full_scale_outn hold
       outn to the limits of outp at every corner (dac8 description, Static testbenches).
     - Own rows inl_outn, dnl_outn and full_scale_outn in every signoff run, and in
       tests/test_measure.py test_dead_outn_switch_fails_only_the_outn_rows (the 8-unit
       case), test_complementary_outn_has_the_same_worst and test_rising_outn_fails.
   * - glitch step
     - The deviation over the 127 to 128 step holds the 1 LSB step itself, about 1.9 pV*s
       in size by hand for a 1 mV step with a 1.9 ns time constant, which hides or mimics a
       glitch.
     - medium
     - The measure subtracts the 128 to 129 step of the same run, in which only the 1-unit
       segment moves, lined up by its own clk edge and scaled to the measured step (dac8
       description, Glitch testbench).
     - tests/test_glitch.py::test_clean_step_reads_zero, test_clean_step_without_the_subtraction
       (1.9 pV*s by hand), test_reference_late_or_early_shows_as_area and
       test_reference_off_in_time_adds_to_a_glitch (0.5 ns either way), and
       test_built_deck_on_a_stand_in (0 and 2.56 pV*s by hand).
   * - crossing corners
     - The specification's corners cross process, temperature and supply, but not the kit's
       resistor and capacitor corners, so a block that holds kit resistors or capacitors could
       miss a row there unseen.
     - low
     - A run, once and outside CI, of the supply and settle testbenches at tt_27C_1v20,
       ss_m40C_1v08 and ff_125C_1v08 with res and cap low and high against the plain corner.
     - Recorded runs, Crossing corners: every figure is the same to the printed digit, because
       the core holds no kit resistor or capacitor and the extraction's wiring is not scaled by
       those corners.
   * - LEF pins
     - The core's LEF gave vdd and vss as signal pins and no pin a direction.
     - low
     - Each port's use and class are set where the floorplan makes it.
     - tests/test_views.py, against the datasheet's pin table.
   * - input timing
     - The documents gave no clocking for the settling figure, kick figures of an older latch
       and no start-up time.
     - low
     - The clk row and settling description give the testbench's clocking, dac8_bias the start-up.
     - Documents only, with the named runs.

Recorded runs
=============

Each run names the commit and the command that made it.

CI phase times
--------------

A clean clone of main at commit fa3a94b was run with ``env -i PATH=... PDK_ROOT=...
HOME=$(mktemp -d) CI=true JOBS=2 taskset -c 0,1 bash .ci/run`` on 2026-12-25. It ended
SIGNOFF OPEN with exit 0. The clone had no copy of the locked files beside it, so signoff reported its lock
check as not applicable.

.. list-table::
   :header-rows: 1

   * - Phase
     - Wall time (s)
   * - apt
     - 0
   * - venv
     - 18
   * - size (tables and unit cell, ``--jobs 2``)
     - 162
   * - build
     - 7
   * - tests (451 passed)
     - 38
   * - signoff (``-j 2``, dc at 45 corners and 40 samples and supply at 45 corners, both on
       the schematic core)
     - 770
   * - total
     - 995

The 85 dc runs took 677 s of the signoff phase, two at a time, so 15.9 s a run. The settle,
glitch and zout benches and the extracted core are not in this run, so the total is not yet
the figure that the 60-minute budget is judged on.

The same command at commit 13000ad ran every row of dac8_core on its extraction. It ended
SIGNOFF OPEN with exit 0 (the clone's signoff/pending still held the rows of the schematic
core, which signoff printed as open). Cores 4 to 7 ran another CI clone and two ngspice probes
during the first 25 minutes of its signoff phase.

.. list-table::
   :header-rows: 1

   * - Phase
     - Wall time (s)
   * - apt
     - 0
   * - venv
     - 35
   * - size
     - 171
   * - build (with the extraction of the core)
     - 50
   * - tests (857 passed, 1 listed miss)
     - 83
   * - signoff (``-j 2``; drc 41, lvs 73, pex 121, spec 2544 and faults 128 s, partly side by
       side)
     - 2673
   * - total
     - 3012

The 85 dc runs took about 31 minutes of the spec check, two at a time, so about 44 s a run.

The same command at commit 7d40187, with signoff/pending renewed and nothing else running on
the machine, ended SIGNOFF OPEN with exit 0 in 2821 s: apt 0, venv 23, size 168, build 46,
arraycheck 0, tests 83 (857 passed, 1 listed miss) and signoff 2501 s (drc 34, lvs 35, pex 72,
spec 2378 and faults 123 s).

A third clean run, of commit b237fb0 (documents only after 7d40187), was stopped after 50
minutes. Its dc runs took as long as before, but its settle runs took 46 to 225 s, one over 7
minutes, where the run of 7d40187 took about 20 s and its deck took 19 s when run again. Magic
had written the same extraction with other piece numbers and another device order in the two
clones. Since the faster run's deck took 19 s again, the netlist order and not the machine is
the likely cause, and the CI time is not reliable. Writing the extraction in a canonical order
is the first thing to try (then signoff/pending, todo:budget:ci_time, which the runs of 5be0eb1
below closed).

A clean clone of commit 7a6c3d2 (the canonical extraction and the dc deck with two points a
code on KLU, with the latch and decoder of that time) beside a copy of shared/ was run on
2026-12-26 with ``env -i PATH=... PDK_ROOT=... PDK=... CI=true JOBS=2 HOME=$(mktemp -d)
taskset -c 2,3 bash .ci/run`` while other work ran on the other cores. It took 2615 s: apt 0,
venv 22, size 172, build 48, arraycheck 1, tests 112 and signoff 2260 s (drc 41, lvs 37, pex 62,
spec 2163 and faults 97 s, partly side by side). The 85 dc runs took 17 to 67 s (median 26 s,
2,487 s in all), the 45 settle runs 20 to 35 s (1,203 s) and the 45 supply runs 4 to 11 s. It
ended SIGNOFF FAIL with exit 2: besides the 18 settle corners on the pending list, the dc run at
ss_125C_1v20 read 4.22 uA on outn at code 254 where 1.02 uA belong, a point that gmin stepping
had accepted with 3.2 uA too much and that the 20 % test of the deck did not catch (inl_outn and
dnl_outn 3.19 LSB). The deck now also solves again every point more than 0.05 LSB from the
mean of the others (dac8 description, Static testbenches).

The same command with JOBS=6 on cores 2 to 7, on a clean clone of commit 2a37a04 (the NAND
latch, the vcas capacitor and the dc deck that solves again every point 0.05 LSB off), ran on
2026-12-26 beside a 2-core run of the same commit on cores 0 and 1. It ended SIGNOFF PASS with
exit 0 in 1798 s: apt 0, venv 21, size 131, build 55, arraycheck 0, tests 126 and signoff 1465 s
(drc 45, lvs 17, pex 23, spec 1314 and faults 150 s). Its 85 dc runs took 21 to 194 s (median
65 s, 6,334 s in all), the 45 settle runs 15 to 24 s (918 s) and the 45 supply runs 3 to 9 s
(258 s). Five dc runs solved one or two points again, and inl_corners read 0.032 LSB at worst
(sf_125C_1v08).

Two clean clones of commit ba89e5d (the dc deck with itl2 100 and noopiter, before the clamps)
ran the same command with JOBS=2 on 2026-12-26, one on cores 0 and 1 and one on cores 2 and 3,
side by side, while ngspice probes ran on cores 4 to 7. Both ended SIGNOFF PASS with exit 0,
in 3494 s (apt 1, venv 27, size 222, build 73, arraycheck 0, tests 146 and signoff 3025 s: spec
2869 and faults 155 s) and in 3470 s (venv 28, size 213, build 77, tests 145, signoff 3006 s).
Their 85 dc runs took about 36 minutes of the spec check, so about 50 s a run, over the
45-minute total that the plan allows.

Two clean clones of commit 5be0eb1 (the clamped dc sweep) ran the same command with JOBS=2 on
2026-12-26, one on cores 0 and 1 and one on cores 2 and 3, side by side, with light probes on
cores 6 and 7 during part of them. Both ended SIGNOFF PASS with exit 0, and both clones built
byte-equal extractions (md5 11e421b8f37bfa9111ea281c73e44f4e, the same as the build of
9f5c31a).

.. list-table::
   :header-rows: 1

   * - Phase
     - Cores 0 and 1 (s)
     - Cores 2 and 3 (s)
   * - apt
     - 0
     - 0
   * - venv
     - 24
     - 25
   * - size
     - 188
     - 190
   * - build
     - 56
     - 56
   * - arraycheck
     - 1
     - 1
   * - tests (918 passed, 1 listed miss)
     - 142
     - 137
   * - signoff (drc 45 and 44, lvs 50 and 47, pex 87 and 76, spec 1830 and 1787, faults 97
       and 103, partly side by side)
     - 1928
     - 1891
   * - total
     - 2339
     - 2300

The 85 dc runs took 14 to 51 s (median 21 s, 1,837 and 1,793 s in all), the 45 settle runs 17
to 43 s (1,216 and 1,172 s), the 45 supply runs 3 to 11 s and the three glitch runs 44 to 58 s.
Each dc set fell into gmin stepping 225 times, at most 11 times a run, and solved no point
again. Both totals are inside the plan's 45 minutes, with no corner and no sample dropped, so
todo:budget:ci_time left signoff/pending; todo:bench:dc_gmin_stepping stays.

A clean clone of commit 6be9fb0 (the dc deck with pivrel 0.1 and the 0.005 LSB test) ran the
same command with JOBS=2 on cores 0 and 1 on 2026-12-26, with the rest of the machine idle. It
ended SIGNOFF PASS with exit 0 in 2322 s: apt 0, venv 24, size 196, build 61, arraycheck 0,
tests 135 (930 passed, 1 listed miss) and signoff 1906 s (drc 50, lvs 50, pex 86, spec 1815
and faults 90 s). The 85 dc runs took 16 to 36 s (median 21 s, 1,874 s in all), fell into gmin
stepping 235 times in 82 runs and solved 36 points again. The extraction was again byte-equal
to the others (md5 11e421b8f37bfa9111ea281c73e44f4e).

A clean clone of commit 942c6b8 (the LEF pins and documents, with the dc deck and the
extraction of 6be9fb0) ran the same command with JOBS=2 on cores 0 and 1 on 2026-12-26, on
this session's machine, with the test suite on cores 2 to 7 during its first minutes and the
rest of the machine idle after them. It ended
SIGNOFF PASS with exit 0 in 3843 s: venv 33, size 232, build 86, arraycheck 1, tests 190 (945
passed, 1 listed miss) and signoff 3301 s (drc 78, lvs 109, pex 113, spec 3174 and faults 126
s). The 85 dc runs took 23 to 79 s (median 39.5 s, 3,435 s in all), against a median of 21 s
for the same deck and netlist in the run of 6be9fb0, and the 45 settle runs 34 to 61 s (2,042
s). The dc run at tt_27C_1v20 alone on one core took 39.4 s (``signoff sim signoff/dac8.toml
dc --corner tt_27C_1v20 --samples 0 -j 1``). The total is over the 45 minutes of the plan and
the 60 minutes of CI, so todo:budget:ci_time is back in signoff/pending.

The same command at commit 65d927a, with the settle bench at 45 corners and the glitch and
zout benches at their three corners added, all on the schematic core, ended SIGNOFF OPEN with
exit 0. Cores 2 to 7 ran another signoff run during its first twelve minutes.

.. list-table::
   :header-rows: 1

   * - Phase
     - Wall time (s)
   * - apt
     - 0
   * - venv
     - 30
   * - size
     - 210
   * - build
     - 10
   * - tests (750 passed)
     - 84
   * - signoff (``-j 2``)
     - 1036
   * - total
     - 1370

Extraction order
----------------

Magic wrote the core's extraction in another order in every run, even from one GDS. Three
extractions of the GDS of commit a62225e in three folders of one machine (the build's own and
two more run side by side), with src/tersize/extraction.py as it then was, gave three
different reduced netlists (three md5 sums) with the same sorted resistor and capacitor
values, and the plain extractions differed only in order. Magic's .res.ext files gave every piece the same place in both runs, while
three resistors of the latches printed as 474.855 ohm in one run and 474.856 ohm in the other,
and the piece capacitances of resist.spice differed in their last digit.

Since commit 18571c2 the pieces are named by net and place, ties within a via stack are
broken by what the pieces join, values are rounded to four digits and every list is sorted
(dac8 description, Extraction). The same three extractions then gave one netlist, byte for
byte.

The layout with the NAND latch and decoder (merge bbcd8a1) showed that this was not enough.
Of five extractions of its GDS, two gave one netlist and three another. Magic had drawn the
network of the decoder net a_15408_486 with an inner node at (51577, 6012) in one run and at
(51577, 1388) in another, with one resistor of 215.1 against 194.35 ohm, and the networks of
the latch gates' inner nodes with their two terminals' places exchanged. The second is why the
capacitance of each net now goes to its electrical centre and not to the middle of Magic's
piece capacitances. The first is Magic itself: run under ``setarch x86_64 -R`` with a small
environment, three runs in folders of one path length wrote byte-equal resist.spice, plain.spice
and .res.ext files, a run with another HOME and one more variable did too, and a run in a folder
with a 30-character name wrote others. Since then the extraction runs Magic that way in a
folder /tmp/tersize-extract-XXXXXXXX, and two extractions from /tmp/exH and
/tmp/a_very/long/path/exI gave byte-equal Magic files and netlists.

tests/test_extraction.py extracts the built core a second time and compares bytes, and feeds
the reducer the build's own Magic output with its pieces renumbered and its lines shuffled under
seeds 11 and 12.

Netlist order of the benches
----------------------------

Each bench was run on five orders of the core's extraction, the canonical one and the element
lines of dac8_core in cells.spice shuffled under seeds 1 to 4, by ``tools/order_study.py
RUN --jobs 3 --limit 600 [--option ...]`` on run folders that ``signoff sim signoff/dac8.toml
BENCH --samples 0`` left at commit 18571c2 (three runs side by side, one thread each). A run
that had not ended after 600 s was killed and counted as failed. The orders had to agree
within 0.01 LSB, 0.05 ns and 0.1 pV*s. settle was studied at tt_27C_1v20 and at its two
slowest corners of a 45-corner run, fs_27C_1v08 and sf_125C_1v32, and glitch and zout at their
three corners.

.. list-table::
   :header-rows: 1

   * - Bench and solver
     - Orders finished
     - Wall time (s)
     - Orders agree
   * - settle, KLU (as it was)
     - 14 of 15
     - 14 to 21
     - no: at sf_125C_1v32, seed 3, the code-128 operating point read 128.885 uA where every
       other order read 128.108 uA, and the step failed its band
   * - settle, Sparse
     - 15 of 15
     - 18 to 27
     - yes, within 0.0001 LSB and 1 ps
   * - settle, KLU with pivrel 0.1
     - 15 of 15
     - 13 to 22
     - yes
   * - glitch, Sparse (as it was, the default)
     - 15 of 15
     - 50 to 68
     - yes, within 1e-5 pV*s
   * - glitch, KLU, tt_27C_1v20 only
     - 2 of 5
     - 79 and 113
     - no: two orders stopped on timestep too small, one ran past 600 s, and one read 17.85
       against 17.52 pV*s
   * - zout, Sparse and KLU
     - 15 and 15 of 15
     - about 4
     - yes
   * - dc, KLU (the deck below), tt_27C_1v20 and sf_m40C_1v08
     - 10 of 10
     - 30 to 51 and 38 to 70
     - yes, within 1e-7 LSB
   * - dc, Sparse, tt_27C_1v20
     - 5 of 5
     - 57 to 62
     - yes, within 1e-7 LSB

settle, glitch and zout therefore name Sparse. KLU with pivrel 0.1 was clean on settle but
was not tried on glitch, and fifteen clean orders cannot rule out the failure that plain KLU
showed once. The dc deck stays on KLU, whose iterations cost about a third of Sparse's there:
with its reltol of 1e-5 every order agreed, where the settle deck runs at the default reltol,
which accepts an output node within about 1 mV, one LSB on the 1 kohm load. In a mismatch
sample the order changes the draw itself, because ngspice draws each device's mismatch in
netlist order (sample 1 at tt_27C_1v20 read INL 0.050 to 0.099 LSB over the five orders), so
the study was made without mismatch. That is one more reason for one extraction for one
layout.

The dc sweep on the extracted core
----------------------------------

These runs were made on copies of signoff's dc deck at tt_27C_1v20 (seed 1, the extraction of
commit 18571c2), one core each, with ``rusage`` and a sweep that stops after every point. The
deck as it was (Gray order, Sparse) took 61 s for 12,532 Newton iterations and fell into gmin
stepping 13 times.

- A bit flip costs 19 to 20 iterations whatever the bit, at reltol 1e-5 to 1e-3: the latch and
  switch chain crossing its threshold.
- A .dc sweep starts each point from 2 v(n - 1) - v(n - 2) of every device terminal (the BSIM4
  predictor, with a step ratio of 1 in a sweep). A chain that flipped at the last point starts
  1.2 V past the rails, and a fall needs that error together with a new flip. From the same
  previous solution without the predictor (a cold op with a nodeset on every node) the failing
  point of code 133 converged in 19 iterations.
- A cold op with gmin and source stepping off failed after 100 iterations with 350 nodes
  unconverged: outp and outn (swinging between -68 V and +59 V), every piece of the cascode
  drains between cascode and switches, 279 pieces of the unit drains and the drains of the
  binary cells. Every logic node had settled. With 500 iterations the same op converged in
  332.
- Junction gmin of 1e-9 S or a shunt of 1e12 ohm on every node removed the falls of a part of
  the sweep, but both change the circuit. A shunt of 1e11 to 1e13 ohm at ff_m40C_1v32, sample 1,
  left 16 to 21 falls, took 211 to 240 s and moved full scale by up to 0.44 uA.

The deck now applies each code twice, so that the code after it starts from a point that did
not move, and takes d[7:4] in binary and d[3:0] in Gray order, so that each step moves one
lower bit or one thermometer segment (dac8 description, Static testbenches). On KLU with itl1
500 and itl2 400 it gave these figures and falls (``signoff sim signoff/dac8.toml dc -j 3``,
commit 1776896 with the extraction of 18571c2):

.. list-table::
   :header-rows: 1

   * - Run
     - Falls into gmin stepping
     - Wall time (s)
   * - tt_27C_1v20
     - 2
     - 25
   * - sf_m40C_1v08
     - 10
     - 48
   * - ff_m40C_1v32
     - 16
     - 69
   * - samples 1 and 2 at tt_27C_1v20
     - 1 and 3
     - 23 and 36
   * - samples 1 and 2 at ss_m40C_1v08
     - 3 and 2
     - 25 and 25

INL, DNL and full scale of both outputs agree with the deck as it was within 4e-8 LSB and
7e-6 uA at tt_27C_1v20. A sweep stopped after every point at sf_m40C_1v08 and
ff_m40C_1v32 (sample 1) showed where the rest fall: at sf where the 8-unit segment or a
thermometer segment changes sides (codes 28 to 20, 60 to 52, 92 to 84, and 200 to 216, 208 to
224, 232 to 248), and at ff at flips of every size. With itl2 raised to 3000 the same points
still fell after 3,000 iterations, so Newton does not converge there, and is not merely slow;
at sf_m40C_1v08 KLU fell 12 times, KLU with pivrel 0.1 8 times and Sparse 6 times. The cause was not found, and no
run is free of gmin stepping yet.

Settling and latch hold on the extracted core
---------------------------------------------

The full signoff run of commit 654b3a7 (``signoff run signoff/dac8.toml -j 8``, all eight cores,
on 2026-12-26) judged every row of dac8_core on the extraction of the NAND latch and decoder
and the vcas capacitor. It ended SIGNOFF FAIL only because the pending rows of settling and
latch_hold had nothing left under them, and they were removed.

.. list-table::
   :header-rows: 1

   * - Row
     - Least
     - Worst, at
   * - settling (45 corners)
     - 14.768 ns
     - 17.987 ns, ss_m40C_1v08
   * - latch_hold (45 corners)
     - 0.185 LSB
     - 0.315 LSB, sf_m40C_1v08
   * - supply_current (45 corners)
     - 258.2 uA
     - 309.73 uA, ff_125C_1v32
   * - full_scale (45 corners)
     - 255.18 uA
     - 255.49 uA, fs_m40C_1v32
   * - inl, dnl (40 samples)
     - 0.051, 0.047 LSB
     - 0.150 LSB (sample 23), 0.128 LSB (sample 39)
   * - glitch_area (stretch)
     - 10.73 pV*s
     - 30.26 pV*s, ss_m40C_1v08 (66.10 before)
   * - cell_zout (stretch)
     - 5253.7 MOhm, ss_m40C_1v08
     - 8578.6 MOhm, tt_27C_1v20

inl_corners read 0.229 LSB at tt_125C_1v32, where every other corner read 0.003 to 0.011 LSB.
The sum of both load currents was 0.13 uA high at code 0 and 0.10 uA low at code 1, the first
points after the cold start, and the same within 2 nA at every other code. A copy of that deck
that swept codes 0 to 3 up and then down read 255.413 uA at code 0 going up, 255.281 uA coming
back down, and 255.281 uA from a cold op without bypass, so the points right after a cold start
with bypass on had not settled. The deck now solves again every point more than 0.05 LSB from
the mean sum (commit 2a37a04, dac8 description, Static testbenches). The three
causes that the settle probe had found came to this, from the runs of the working tree that
made the change (dac8 description, Settle testbench):

- vcas: outp now sits 0.015 to 0.066 LSB from its level 30 ns after the 0 to 128 edge, where it
  sat 0.44 LSB above it before the 7.3 pF gate capacitor (nfet_01v8, 100 x 10 um).
- the fall of d[7] through the latch wiring: before the 128 to 0 edge outp moves at most
  0.16 LSB (ff_m40C_1v32), where 13 corners moved 0.50 to 0.67 LSB. The shield of vss between
  the latch's quiet nets and the rest was in every build of the NAND latch, so its own share
  was not measured.
- the weak pull-ups: ss_m40C_1v08 settles in 17.99 ns and sf_m40C_1v08 in 17.29 ns, where the
  128 to 0 step did not happen before.

The price is in the dc testbench. The latch's cross-coupled NAND pair is closed while clk is
high, and a flip of it took 100 to 1,400 Newton iterations in a sweep stopped after every point
at tt_27C_1v20 (57,902 iterations for the sweep), where the latch of before took 19. Two
attempts did not bring it down: Sparse instead of KLU (2,912 iterations over codes 0 to 15
against 6,226, but about three times the cost of an iteration) and a sweep that brings each
code with clk low and writes it with clk high (2,231 iterations over codes 0 to 15, but 59,738
over the whole sweep at sf_m40C_1v08, falling into gmin stepping at 36 writes). A D latch of
NAND gates with its loop open while clk is high (dp = NAND(sb, NAND(clkb, dp))) ran the dc
sweep of the schematic in 23 s with 3 falls, against 52 s and 20 falls, but lost its state when
clk fell, since sb rose before clkb did, and it was not kept. In the full run the 85 dc runs
took 25 to 202 s, 7,146 s in all (signoff/pending, todo:bench:dc_gmin_stepping, and then
todo:budget:ci_time, which the clamped sweep closed).

Two probes point at where to look next. One latch and one weight-16 switch cell alone, fed by an
ideal 16 uA source, flipped in 20 to 22 iterations a code in the same kind of sweep, so the
latch by itself is not hard for Newton. On copies of the schematic core's dc deck over codes 0
to 15 at tt_27C_1v20 (32 sweep points), the deck as built took 4,819 iterations with two falls,
with vcas held by an ideal source at its operating point 4,833 with one, and with iref held at
its operating point of 0.6798 V 2,121 with none. The source gate line, which carries the gates
of all 255 units and is set only by the 1 uA diode, therefore moves during Newton's iterations
and drags every unit with it. These were probes on copies, not a change of the testbench, which
must keep its 1 uA into iref.

Options alone did not help. On the extracted core at tt_27C_1v20 (one run each, commit
2a37a04, four side by side, ``tools/order_study.py ... --seeds`` with the options replaced), the
deck as built took about 102 s with 13 falls, KLU with pivrel 0.1 91 s with 15, itl2 of 150
135 s with 28, bypass off 192 s with 16 and reltol 1e-4 115 s with 18, all with the same figures
within 1e-6 LSB.

Where the iterations of a dc run go (2026-12-26, commit 9f5c31a): copies of signoff's dc deck,
with signoff's ngspice init, one core each, stopped after every point with ngspice's ``step``
and counted with ``rusage totiter``. On the extracted core at tt_27C_1v20, sample 1, the run
took 29,702 iterations with 12 falls: 19 to 22 for each flip, 19 for the repeated point after it
(which starts from the predictor's 2 v(n - 1) - v(n - 2)), 1,723 for the first two points, and
300 to 1,700 at each of about 30 flips, mostly where the weight-8 segment or a thermometer
segment changes sides. Those few flips cost half of the run. Parsing the deck took 3.7 s of it.

The schematic core at tt_27C_1v20 (``signoff sim ... dc --schematic --samples 0``) shows the
same pattern and was used to find the cause, with the latch changed in copies of its netlist.
These copies ran without signoff's ngspice init, so ngspice read them in its own mode before
the deck left it, and their counts compare with each other, not with the runs above:

.. list-table::
   :header-rows: 1

   * - Latch in the copy
     - Iterations (512 points)
     - Falls
     - A flip, the point after it
   * - as built
     - 65,738
     - 22
     - 21, 19
   * - two inverters, no storage
     - 8,421
     - 2
     - 13, 3
   * - as built, 1 Gohm from each inner node of the four nfet stacks to vss
     - 17,247
     - 4
     - 20, 6
   * - the same, and 1 Gohm on each switch cell's nc and src
     - 17,869
     - 4
     - 20, 6
   * - a pfet (0.42/0.15 um) on the inner node of each storage NAND, gated by the other output
     - 15,257
     - 4
     - 21, 19
   * - the clk nfet of the two write NANDs next to vss
     - 46,475
     - 12
     - 16, 7
   * - both of the last two
     - 34,888
     - 12
     - 13, 3
   * - both, iref held at its operating point
     - 32,091
     - 13
     - 13, 3
   * - both, vcas held at its operating point
     - 30,694
     - 8
     - 13, 3
   * - both, each code brought with clk low and written with clk high (four points a code)
     - 17,121
     - 3
     - 19, 13

Two causes stand out. The inner node of a two-nfet stack that sits at vdd minus a threshold, or
between two nfets that are both off, is set only by leakage, and Newton takes many iterations
over it after every flip: a path to vss on those nodes, or the clk nfet next to vss so that the
node is held while clk is high, brought the point after a flip from 19 iterations to 3 to 7. And
the hard flips are flips of the closed pair: in the copies, the flips where d falls were the
hard ones, where sb rises (a release) one gate before rb falls (the force), so that for some
iterations the pair holds with both outputs in mid-rail. With the clk nfet moved on the
extracted core (a rebuilt extraction of that change), the point after a flip took 7 iterations
but the run took 49,744 with 18 falls. Holding iref or vcas did not change the hard flips of the
schematic, unlike the 32-point probe above. None of these latches was kept: the two that help
most add devices or a path of leakage to every latch, and none brought a whole run free of
gmin stepping.

Options, on the extracted core at tt_27C_1v20, sample 1 (the whole sweep, one run each, three
or four side by side):

.. list-table::
   :header-rows: 1

   * - Options
     - Iterations
     - Falls
     - Wall time (s)
   * - as built (itl2 400, a cold Newton run before gmin stepping)
     - 30,772
     - 13
     - about 61
   * - itl2 100 and noopiter (no cold run first)
     - 19,236
     - 29
     - 31.7
   * - itl2 50 and noopiter
     - 19,188
     - 28
     - 30.5
   * - itl2 100, noopiter, one point a code
     - 16,271
     - 34
     - 32.1
   * - itl2 100, noopiter, gminfactor 3
     - 17,752
     - 28
     - 30.1
   * - itl2 100, noopiter, gminfactor 100
     - 54,881
     - 40
     - 75.0
   * - itl2 100, noopiter, gmin 1e-12
     - 22,964
     - 47
     - 59.5 (loaded)
   * - itl2 100, noopiter, Sparse
     - 18,998
     - 27
     - 89.9 (loaded)

Every option set gave the load currents of the deck as built within 3 pA at every point. The
deck now uses itl2 100 and noopiter (commit ba89e5d). ``signoff sim signoff/dac8.toml dc -j 8
--out /tmp/dcnew`` then ran the 85 dc runs eight side by side in 24 to 151 s (median 52 s,
4,960 s in all), against 19 to 196 s (median 62 s, 6,292 s, four side by side) in the 4-core
CI run of 9f5c31a. Every run fell into gmin stepping, 3,073 times in all (1,046 before), and no
point had to be solved again (7 in five runs before). The typical corner and the 40 samples gave
INL, DNL and full scale within 2e-6 LSB and 3 nA of that CI run. Three corners did not, all at
125 C: at sf_125C_1v08 inl_corners and dnl_corners read 0.0037 and 0.0015 LSB where that run
read 0.032 and 0.036 LSB, at tt_125C_1v20 0.0033 and 0.0015 LSB where it read 0.015 and 0.026
LSB (and inl_outn and dnl_outn 0.0051 and 0.0015 against 0.013 and 0.013), and at fs_125C_1v32
inl_outn and dnl_outn read 0.0045 and 0.0015 LSB where it read 0.047 and 0.046 LSB. The CI's
runs at sf_125C_1v08 and fs_125C_1v32 had solved points again and that at tt_125C_1v20 had
not, and every other corner read 0.003 to 0.013 LSB in both, so these were points that gmin
stepping with bypass on had left up to 0.04 LSB off, inside the deck's 0.05 LSB test. A copy of
the new run at tt_125C_1v20 with bypass off read INL 0.0033018 and DNL 0.0015297 LSB on outp and
0.0050664 and 0.0015383 LSB on outn, within 3e-8 LSB of the new deck.

The clamped sweep
~~~~~~~~~~~~~~~~~

A copy of the schematic core's deck with the latch of the last table row (both changes, four
points a code) was cut down to codes 55 to 56, whose write took 574 iterations, and run again
with one thing held or changed each time (2026-12-26, one core each):

.. list-table::
   :header-rows: 1

   * - Change
     - Iterations of the write of code 56
   * - none
     - 574
   * - outn held by a source at its level at code 56
     - 13
   * - outp held
     - 696
   * - outp, outn, iref and vcas held
     - 13
   * - iref held
     - 985 (a fall)
   * - vcas held
     - 466
   * - both loads 100 ohm instead of 1 kohm
     - 13
   * - both loads 10 kohm
     - 41
   * - Sparse, or KLU with pivrel 0.5
     - 1,442 and 1,424 (falls)
   * - reltol 1e-4 or 1e-3
     - 692 and 786
   * - bypass off
     - 1,392 (a fall)

At code 56 the weight-8 segment moves from outp to outn, and outn already carries 199 uA. The
flip was hard only while outn was free. Our reading, not tested further, is that while Newton
has the switch pair half flipped the pair pulls outn, which 18 other switches drain into, and
they follow. The load is the datasheet's 1 kohm and stays. The testbench now gives each code two sweep values: at the first a
behavioural source on each output holds it through 10 ohm at its nominal level, vdd - 1 kohm x n
x iref and vdd - 1 kohm x (255 - n) x iref, while the code flips, and at the second the sources
carry nothing and the value is written (dac8 description, Static testbenches). On the extracted core at tt_27C_1v20, sample 1, with itl2 100 and noopiter, that
took 11,587 iterations and 18.4 s with one fall, against 19,236 and 31.7 s with 29 falls. Two
more faults showed up in the full sets and were mended. The first flip after the cold start
fell into gmin stepping in most runs (292 iterations at sample 1), and with bypass on the
points of the first 14 codes after the cold start kept up to 11 nA of error at fs_125C_1v20
(INL 0.0102 against 0.0035 LSB with bypass off); the sweep therefore walks from point 16 down
to point 0 by single flips before the written points, and that run then read INL 0.0035170 and
DNL 0.0018042 LSB, the figures of the run with bypass off within 2e-8 LSB. A set with itl2 1000
instead of 100 took 2,719 s with 218 falls, and at ss_125C_1v20 41 points were solved again,
so itl2 stays at 100. A deck that also brought each code with clk low first (three values a
step) did not finish the whole sweep at ff_m40C_1v32 in 5 minutes, since a write into the held
NAND pair is itself hard for Newton.

``signoff sim signoff/dac8.toml dc -j 8 --out /tmp/dcclamp3`` ran the 85 dc runs of this deck
eight side by side on 2026-12-26 in 18 to 37 s (median 24 s, 2,050 s in all), against 24 to
151 s (median 52 s, 4,960 s) for the deck before the clamps. Every run still fell into gmin
stepping, 1 to 11 times (225 in all): in a set before the warm-up, the falls at ff_m40C_1v32
were the held flips of the thermometer at codes 32, 64, 80, 96, 128, 144, 160, 192 and 224,
about 310 iterations each. No point was solved again. INL, DNL and full scale agreed with the
set before the clamps within 2e-7 LSB and 3 nA at the typical corner and in the 40 samples, and
within 3e-4 LSB at the corners. The largest difference, inl_corners at sf_125C_1v08 (0.0039611
against 0.0036593 LSB), was the older deck's: that run with bypass off read 0.0039611 LSB.

The clamped deck was then run on five orders of the extraction (``tools/order_study.py
RUN --jobs 2 --limit 600`` on run folders of ``signoff sim ... dc --corner
tt_27C_1v20,sf_m40C_1v08 --samples 0`` at commit 863d7df, two runs side by side). At
tt_27C_1v20 all five finished in 25 to 53 s and agreed within 4e-8 LSB. At sf_m40C_1v08 four
finished in 18 to 24 s and agreed, and the fifth (seed 4) had not ended after 600 s: it fell
into gmin stepping 50 times and then into true gmin stepping, source stepping and the transient
operating point. With ``option pivrel=0.1`` added to KLU, the same ten orders all finished, in
18 to 29 s, and agreed within 5e-8 LSB, and the deck now sets it. A full set with pivrel 0.1
(``signoff sim signoff/dac8.toml dc -j 8 --out /tmp/dcpiv``) took 15 to 31 s a run (median
21 s, 1,856 s in all) with 200 falls, and three runs fell into gmin stepping not at all.

That set also showed that the deck's test of the sum still let small errors through. At
ss_125C_1v08 it read INL 0.0107 and DNL 0.0141 LSB, where a copy with bypass off read 0.0051
and 0.0026 LSB: points of codes 14 to 27 sat 5 to 10 nA off on outp, under the 0.01 LSB test,
and the sum of the load currents showed it (up to 10 nA from its mean, against at most 3.6 nA
in four runs with bypass off). The test is now 0.005 LSB. The set with it
(``--out /tmp/dcpiv2``) solved 36 points again in four runs (16 at ff_m40C_1v08), took 19 to
43 s a run (median 25 s, 2,226 s in all) and fell 235 times, the operating points solved again
included. Its figures agree with the set before pivrel within 7e-8 LSB at the typical corner
and in the samples and within 7e-5 LSB at every corner but ss_125C_1v08, whose DNL of 0.0062
LSB still holds a point about 5 nA off (0.0026 LSB with bypass off). A run with bypass off is
exact and fell into gmin stepping not at all at tt_27C_1v20, sample 1, but took 43.9 s against
20.4 s, which the 2-core budget does not leave room for.

What the remaining falls come from was probed on the schematic core at ff_m40C_1v32 (``signoff
sim ... dc --schematic --corner ff_m40C_1v32 --samples 0`` at commit 5be0eb1, then copies of its
cells, each sweep stopped after every point):

.. list-table::
   :header-rows: 1

   * - Copy
     - Iterations
     - Falls
     - Where the held flips took more than 60 iterations
   * - as built
     - 21,028
     - 34
     - the first flip, 9 thermometer steps (codes 32, 64, 80, 96, 128, 144, 160, 192 and
       224), 19 flips where d[0] falls (codes 35 to 215) and four others
   * - latch with the clk nfet next to vss and a 0.42/0.15 um pfet on the inner node of each
       storage NAND
     - 8,855
     - 13
     - the first flip, the same 9 thermometer steps, and codes 79 and 184
   * - that latch, and a 0.42/0.15 um pfet on each of the decoder's 34 inner stack nodes
     - 8,379
     - 11
     - the first flip, 7 of those thermometer steps (not 80 and 144), and codes 79 and 184
   * - that latch, and the decoder replaced by behavioural thermometer outputs
     - 6,129
     - 3
     - codes 79 and 184

So the flips where d[0] falls are the latch's (the release of the pair one gate before the
force, which the clk nfet next to vss mends), and the thermometer steps are the decoder's:
not its inner stack nodes but its gates, whose outputs can move the wrong way for some of
Newton's iterations while d[7:4] changes, and every latch is transparent. On the extracted core
(a rebuilt extraction of the latch of the second row, with the clamped deck as committed), the
run at tt_27C_1v20, sample 1, took 6,808 iterations with 3 falls, against 12,349 with 1,
and the run at ff_m40C_1v32 8,846 with 11, against 10,146 with 11. Neither change is in the
design yet: both add devices to every latch and move the latch's timing, which the settle and
glitch rows at 45 corners would have to judge again, and neither removes the falls at the
thermometer steps.
 The test cannot catch an error that small (signoff/pending,
todo:bench:dc_gmin_stepping).

Crossing corners
----------------

``signoff sim doc/studies/crossing.toml supply settle -j 2 --out build/probe/crossing`` ran at
commit 2a37a04 on 2026-12-26 (the extraction of 654b3a7's layout). doc/studies/crossing.toml
holds tt_27C_1v20, ss_m40C_1v08 and ff_125C_1v08, each plain and with res and cap low and high,
and the run decks included the kit's rescap files of each (res_low__cap_low.spice,
res_high__cap_high.spice and their __lin files).

.. list-table::
   :header-rows: 1

   * - Corner
     - idd_ua, plain / low / high
     - settling_ns, plain / low / high
     - hold_error_lsb, plain / low / high
   * - tt_27C_1v20
     - 258.32 / 258.32 / 258.32
     - 15.369 / 15.369 / 15.369
     - 0.23077 / 0.23077 / 0.23077
   * - ss_m40C_1v08
     - 258.36 / 258.36 / 258.36
     - 17.987 / 17.987 / 17.987
     - 0.27142 / 0.27142 / 0.27142
   * - ff_125C_1v08
     - 289.65 / 289.65 / 289.65
     - 15.359 / 15.359 / 15.359
     - 0.20915 / 0.20915 / 0.20915

Nothing moves, because dac8_core holds no kit resistor or capacitor: the vcas capacitor is an
nfet_01v8 gate, and the wiring comes from Magic's extraction, which those corners do not scale.
A block that adds a kit resistor or MIM capacitor must run this again.

Surviving mutants
-----------------

A seeded draw of 16 one-line source mutants (seed 20261225, over measure, schematic, layout,
unitcell, tables and rules) was run through the size, size-check, build and test steps of
CI, not through signoff. Nine were killed, six survived and one was not run. The survivors
are listed below with the case that now kills each, or the reason it cannot change a result.

.. list-table::
   :header-rows: 1

   * - Mutant
     - Killed by, or why it is equivalent
   * - ``binary_bits < 2`` made ``< 4`` in slot_segments
     - tests/test_matrix.py::test_slots_with_two_or_three_binary_bits
   * - ``0 < inl_yield < 1`` made ``< 2`` in sigma_bound
     - tests/test_unitcell.py, yields of 1, just past 1, 1.5, 2, 0, just below 0, -0.5 and
       NaN, each matched on the stage's own message, because NormalDist raises a ValueError
       of its own
   * - the symbol box height ``+ 1`` made ``- 1``
     - tests/test_xschem.py::test_symbol_pins_lie_within_the_box
   * - the switch width rounded to 8 digits instead of 4
     - equivalent: the width is twice a whole number of 0.01 um grid steps, so rounding to 4
       or 8 decimals gives the same float, and a check of every such width up to 20,000 um
       found no difference
   * - the fill value under the inner masked np.where of Table.at_gm_id
     - equivalent: the fill is used only where the current is not above zero, and the outer
       np.where puts -inf at exactly those points
   * - MAGIC_TIMEOUT 300 made 600
     - equivalent for every Magic run that ends, because each Magic run of the build takes
       about 1 s, so the time-out only decides when a hung Magic fails the build

A second seeded draw of 16 source mutants (seed 20261226) through the same steps left two
survivors in the extraction and the headroom rule, and three more in the layout generators.
Each mutant was put into the source for one run of its case below, which then failed, and taken
out again (the cthresh mutant by a Magic run of its own on the core's GDS).

.. list-table::
   :header-rows: 1

   * - Mutant
     - Killed by
   * - ``ext2spice cthresh 0`` made ``1`` in src/tersize/tcl/extract.tcl, which drops the
       coupling capacitors under 1 fF (4.3 % of the wiring capacitance)
     - tests/test_extraction.py::test_built_core_extraction_keeps_every_device_and_all_capacitance,
       which wants over 1,000 capacitors under 1 fF in Magic's plain extraction, holding over
       3 % of the wiring. The built core has 2,704 of them with 4.3 %, and Magic run with
       cthresh 1 on the same GDS wrote none.
   * - ``value >= margin`` made ``>`` in headroom.passes_margin
     - tests/test_unitcell.py::test_margin_exactly_at_the_rule_passes_both_judges, a margin of
       exactly 50 mV, which must pass both the table estimate and the operating-point rule
   * - the track-packing loop of the row generator turned off, so that every net takes a row of
       its own (every cell grows, the core by 15 %)
     - tests/test_layout.py::test_two_nets_that_do_not_overlap_share_a_track_row, a cell of
       four devices whose two drain nets can share a row; with the loop turned off it fails
   * - one tap contact fewer in a strip than the tap step of 5 um asks for
     - tests/test_layout.py::test_tap_strips_have_a_contact_every_tap_step, on the latch, the
       decoder and the weight-16 switch cell; with one contact fewer the largest gaps were 6.0,
       5.1 and 6.0 um
   * - the vss link of each unit of the array drawn twice as wide as the dummies'
     - tests/test_layout.py::test_array_vss_links_are_one_width_for_units_and_dummies, which wants
       every link from a source or dummy column to its strap 0.23 um wide; with the units' links
       doubled it fails

The wiring of the core's data bits had no such case either.
tests/test_cells.py::test_core_currents holds codes 0, 255 and every single-bit code to their
weights, and test_swapped_bits_miss_their_weights swaps XL_b1 with XL_b3, and two decoder
inputs, on a copy of the built core and expects both codes of the swapped bits to miss on
outp and outn.

Bench times on the schematic core
---------------------------------

Each figure is the ngspice time of one run of ``signoff sim signoff/dac8.toml BENCH
--schematic -j 1`` pinned to one core with taskset, on 2026-12-25 at commit fa3a94b, read
from the times at which the runs wrote their data files. The runs of one command follow each
other, so a run's time is the gap to the one before it. A cap is the run time that the CI
budget allows one run of a bench on the extracted core.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_27C_1v20
     - ss_m40C_1v08
     - one mismatch sample at tt_27C_1v20
     - Cap (extracted core)
   * - dc (256 codes in one .dc)
     - 11.8 s
     - 10.5 s
     - 10.9 s (sample 2), 24.1 s (sample 1)
     - 20 s
   * - supply (three codes)
     - 4.8 s
     - 4.6 s
     - not run
     - 10 s
   * - settle (two steps and the hold case, 78.5 ns, at commit d5e4af7)
     - 8.6 s
     - 7.7 s
     - not run
     - 45 s
   * - glitch (two steps in one transient and a .dc of three codes, at commit 4213d3e,
       wall time of the command)
     - 24.7 s
     - 23.3 s
     - not run
     - none set
   * - zout (operating point and AC at 1, 10 and 100 Hz, at commit 4213d3e, wall time of
       the command)
     - 3.9 s
     - 3.0 s
     - not run
     - 10 s

The supply figures are the wall times of the whole command, post script included.

The dc bench as first built (binary code order in HSPICE compatible mode) took 229 s at
tt_27C_1v20 and 195 s at ss_m40C_1v08. In ngspice's hsa compatibility mode, which the kit's
init selects, every point of the sweep is solved from a cold start, and from a cold start
this core needs dynamic gmin stepping, because the cascode drain of each segment is fed by a
near-ideal current and set only by the exponential characteristic of its conducting switch.
With ngbehavior=ps the same sweep took 47 s but gave other figures (INL 0.150 against 0.059
LSB in one mismatch sample), and leaving the mode before the deck is read changes the
mismatch draw, so neither can go into signoff's init lines. The deck now leaves the mode in
its control block after the deck is read, applies the codes in Gray order, saves only the
load currents and the bit nodes, and uses bypass and KLU (dac8 description, "Static
testbenches").

Newton still falls back to gmin stepping at 8 to 46 of the 256 points of a run, and raising
itl2 from 50 to 200 or 1,000 did not remove the fallback (46, 42 and 36 fallbacks at
ff_27C_1v20, 34, 37 and 35 at tt_m40C_1v20), while each failed Newton attempt took longer.
Sample 1 has 32 fallbacks and is the slowest run seen alone. An order that changes one
segment at each point (binary upper nibble, Gray lower nibble) gave 40, 36 and 15 fallbacks
at ff_27C_1v20, tt_m40C_1v20 and tt_27C_1v20, against 46, 34 and 10, so it was not taken.

dc figures against the deck as first built
------------------------------------------

The deck as first built and the present deck were run side by side at tt_27C_1v20 and on
samples 1 and 2 (``signoff sim ... dc --schematic --corner tt_27C_1v20 --samples 2``, the
first deck from a scratch work tree of commit 570e98e). The largest difference of any load
current at any code was 27 pA at tt_27C_1v20 and 0.23 pA in the samples, which is 0.00003
LSB. INL, DNL and full scale of both outputs agree to the printed digits (INL 0.058508 and
0.096375 LSB, DNL 0.0523 and 0.081777 LSB, full scale 251.90 and 251.73 uA in samples 1 and
2, INL 0.0024545 LSB and full scale 254.97 uA at tt_27C_1v20), except the DNL of outp at
tt_27C_1v20, 0.0000532 LSB against 0.0000415 LSB, a difference of 12 pA at one step.

The dc template under CACE
--------------------------

Up to commit fa3a94b the dc and supply templates lacked ``.include CACE{DUT_path}``, and
their seed line held an expression, ``int(...)``, that CACE 2.13 cannot evaluate, so no CACE
run of them could start. Both are mended, and
tests/test_bench.py::test_core_templates_include_the_cell_under_test checks the include.
``cace designs/dac8/cace/dac8.yaml -s schematic -p full_scale -j 4`` (absolute path of the
datasheet) then ran the template with the kit's ``.lib`` section. Its first run, at tt, 27 C
and 1.2 V, wrote load currents within 0.5 pA of those of signoff's tt_27C_1v20 run, with INL
0.0024544 LSB and full scale 254.968 uA. The other runs were stopped, because CACE started
ngspice with its default threads, four at a time, and a run took 91 s. ``tersize
characterize`` now runs CACE with one thread per ngspice run (dac8 description,
Characterization).

Pelgrom spread of the unit pair
-------------------------------

These runs used the sizes of commit 757beb0 (source 2.27 x 16.75 um), before the unit-cell
stage checked the spread against its own target. Each signoff run was
``signoff sim signoff/dac8.toml unit --samples 1000 --seed S -j 1 --corner tt_27C_1v20``
(with ``--schematic`` for the schematic rows), and the per-sample values were read from each
sample's run.log. The last rows used the deck of
tests/test_unit_figures.py::test_pair_spread_against_pelgrom, 2000 samples in one ngspice
process on each of seeds 1 to 5. The estimate is the square root of two times the stage's
Pelgrom spread at the source's operating point (gm/ID 7.546 /V at tt_27C_1v20), 0.944 %.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Samples
     - Seed
     - Pair sigma
   * - extracted
     - 1000
     - 11
     - 0.948 %
   * - extracted
     - 1000
     - 12
     - 0.959 %
   * - extracted
     - 1000
     - 97691
     - 0.960 %
   * - extracted, first 100 of the run above
     - 100
     - 97691
     - 1.130 %
   * - extracted
     - 1000
     - 31337
     - 0.926 %
   * - extracted, first 300 of the run above
     - 300
     - 31337
     - 0.883 %
   * - schematic
     - 1000
     - 11
     - 0.936 %
   * - schematic
     - 1000
     - 12
     - 0.928 %
   * - schematic, one ngspice process
     - 5 x 2000
     - 1 to 5
     - 0.951, 0.978, 0.974, 0.947 and 0.952 %

All 16,000 samples give 0.954 %, 1.0 % above the estimate, which is within their sampling
error of 0.56 %. The earlier reads of 1.13 % and 0.88 % were sampling scatter of short runs.
Shifting each device's threshold by 0.2 mV at the operating point gave current
sensitivities of 7.605 /V for the source, 0.150 /V for the cascode and 0.0019 /V for the
switch, so the source sets the spread, and the kit's threshold term (0.8 %) and the cascode
(0.4 %) account for the rest. The test holds 400 samples within 2^(1/4) either way of the
estimate, so a factor of sqrt(2) misses by about five standard errors.

Both drivers at tt_27C_1v20
---------------------------

``taskset -c 4,5 .venv/bin/tersize characterize designs/dac8 --parameter P --driver D
--condition corner=tt --condition temperature=27 --condition vdd=1.2 --jobs 1`` was run
twice for each parameter and driver at commit 0a9be43 on 2026-12-25. Every run of a
parameter wrote the same data file byte for byte under both drivers. The ngspice time runs
from writing the deck to writing the data file.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Figure, both drivers
     - ngspice, own driver
     - ngspice, CACE
   * - supply_current
     - idd 258.014 uA
     - 7.7 s, 7.5 s
     - 9.3 s, 6.9 s
   * - full_scale
     - 254.969 uA (INL 0.0024307 LSB, DNL 0.0000410 LSB)
     - 16.7 s, 16.5 s
     - 16.3 s, 15.8 s

Source matrix extraction
------------------------

``signoff extract signoff/dac8.toml dac8_array`` was run on the dac8_array of the working
tree that became the source matrix commit, on 2026-12-25, one core. Magic's RC extraction of
the 324 sources took 18.7 s wall time. The extracted netlist holds the 324 devices, 7,394
resistors and 828 capacitors. Two earlier forms of the vss taps were extracted the same way
on the same day: a contacted tap along every vss strap gave 214,569 resistors (213,191 of them
on vss, 65 s for the pex check of ``signoff run --only drc,lvs,pex -j 6``), and no tap inside
the ring gave 4,694 resistors but failed Magic's LU.2 rule in signoff's drc, with 408 places
more than 15 um from a p-tap.

Extracted core
--------------

The core of the working tree that added its layout was extracted by signoff and its dc
testbench run at tt_27C_1v20 on 2026-12-25. The RC extraction holds 2,347 devices, 38,506
resistors and 15,062 capacitors, the capacitance-only one the same devices and no
resistor. The ngspice runs below were repeated by hand on signoff's decks, one thread
each, with other runs sharing the machine (load average 5 to 6 on 8 cores).

.. list-table::
   :header-rows: 1

   * - Run
     - Netlist read
     - Sweep
   * - capacitance only, 256 codes
     - 84 s
     - 41 s
   * - RC, 16 codes, reltol 1e-5 as in the deck
     - 128 s
     - not ended after 5 minutes, at code 3
   * - RC, 16 codes, reltol 1e-4
     - 128 s
     - 151 s, of which codes 0 and 1 took most in gmin stepping
   * - RC, 256 codes, under ``signoff sim``
     - not timed apart
     - 29 minutes for the whole run, with a false operating point at codes 156 and 172

The whole RC run read outp and outn at about 922 uA each at codes 156 and 172, so INL and DNL
came out at 782 LSB on outp and 851 LSB on outn, and its full scale was 250.71 uA against 254.97 uA on
the schematic. The capacitance-only run gave INL 0.0024328 LSB, DNL 0.0000392 LSB and full scale
254.970 uA, against 0.0024307 LSB, 0.0000410 LSB and 254.969 uA on the schematic. Reading
the netlist alone takes longer than the 20 s budget of a whole dc run, and the kit notes put
the cost of reading 2,000 device instances at about 65 s. The device count of the
extraction, not only its resistors, has to come down before the core can be judged in CI
(next section).

Where the time goes on the extracted core
-----------------------------------------

These runs were made by hand on copies of signoff's decks on 2026-12-25, one thread each, on
the netlist above (rc2347), on a variant with switch fingers of at most 10 um and logic
fingers of at most 12 um (1,427 transistors, 25,108 resistors, as on main now) and on one with switch and cascode fingers of at most 20 um (rc1080: 1,080
transistors, 19,352 resistors). ``rusage all`` in the deck gave the iteration counts.

- A Gray step that does not restart needs about 22 Newton iterations, on the schematic too
  (11,605 for all 256 codes, with 13 points that restart cold through gmin stepping). A bit flip passes
  through about seven inverting stages (decoder, latch, switch driver), and device limiting
  moves each only part of the way per iteration. On the schematic an iteration costs about
  1 ms, so this stays hidden.
- An iteration costs about 50 ms on the RC netlists (rc1080: 10,728 equations, 725,000
  entries after fill-in, 47 ms to factor and 9 ms to load; rc2347: 24,061 equations, 35 ms
  and 17 ms). 256 codes of 22 iterations are then at least 280 s, before any cold restart,
  and each cold restart costs one to two minutes, with the matrix reordered every time.
- From a cold start Newton finds the bias loop only through gmin or source stepping. With
  nodesets on iref, vcas, pg and nr, an ``op`` at code 0 on rc1080 converged in 32 s (337
  iterations), where the deck as built was still at the first point after 14 minutes.
- The 922 uA codes are a collapsed-supply state that true gmin stepping accepts with
  ``bypass=1``: the vdd pieces of the extraction at 0.51 to 1.08 V, the vss pieces at 0.12 to
  0.39 V, every latch output near mid-rail and 31 mA from the supply. A cold ``op`` at the
  same code with ``bypass=0`` found the healthy state in 42 s. Seen from its port, a piece of
  the vdd mesh lies 129 ohm away in the median (348 ohm at most), and a piece of vss 111 ohm
  (525 ohm), in that first layout, where every cell reached the channel trunks through one met3
  riser and one via stack. The same rails are the likely cause of the 1.7 % loss of full scale.
- The same kind of state appeared on the schematic with the wider fingers at ff_m40C_1v32
  (codes 74 and 77, about 1.29 mA on both outputs, iref near 1 mV and 114 mA from the supply
  in a fresh ``op``). The dc testbench now solves such points again (dac8 description,
  Static testbenches), which gave INL 0.00498 LSB and DNL 0.00112 LSB there.
- No option set brought a whole RC sweep within 20 minutes: reltol 1e-4, itl2 of 50 to 500,
  bypass on and off, KLU against sparse, the nodesets and a transient start-up were tried.
  On the 1,427-transistor netlist a supply run at tt_27C_1v20 took 8.6 minutes (251.86 uA,
  against 258.01 uA on the schematic of main) and a settle run had not ended after 25 minutes.

The extracted core therefore needs a smaller RC netlist and stiffer supply rails before its
rows can run in CI. The first means fewer and larger resistor pieces (the extraction keeps
2,587 to 9,511 resistors above 1 Mohm in parallel with low-ohm paths) or signoff's
``extracted`` key with our own extraction, which must still match the schematic and keep
half of Magic's capacitance. For the second, vdd and vss now rise every 8 um in every cell, the
array has seven vss drops and the supply trunks are 4 um wide. Computed by a scratch script (not kept)
from the RC netlists, with the port held and every device terminal on the rail in turn, the median resistance moved
from 168 to 114 ohm on vdd and from 123 to 120 ohm on vss (90th percentile 251 ohm on both),
so most of it is local to the devices' contacts and li1.

The second study, at commit 68b191d and on the working trees that followed it, ran copies of
signoff's dc deck with ngspice alone (``ngspice -b`` in the run folder with signoff's
.spiceinit), first over codes 0 to 31 with ``rusage`` after the sweep, then over all 256.

- On every extracted netlist the iteration count, not only the cost of an iteration, was
  the problem, and the KLU solver caused most of it. Over op and 32 codes on signoff's
  capacitance-only extraction, KLU took 12,899 iterations with eight falls into gmin
  stepping, Sparse 1,026 with none, and KLU with the capacitors deleted 1,328. KLU keeps the
  pivot order of its first factorisation, which it chose while the capacitors' entries were
  zero. KLU with ``pivrel=0.1`` took 1,704 to 2,269 iterations with two to four falls.
- On Magic's whole RC network (signoff's parasitics = "rc", 30,182 resistors, 19,791 of them
  on vss) ``signoff sim build/scratch/dac8.toml dc --corner tt_27C_1v20 --samples 0 -j 1``,
  with the core's layout listed, took 17 minutes, solved five points again and gave INL
  0.0070 LSB, DNL 0.0036 LSB and full scale 252.83 uA.
- Removing vdd and vss from Magic's resistance extraction (``extresist ignore``) left 6,380
  resistors, and merging pieces under 30 ohm 2,544. With Sparse, 32 codes then took about
  30 iterations each at about 3 ms. Networks that kept the supplies' resistance, even with
  pieces under 100 ohm merged (10,754 resistors), fell into gmin stepping four times over
  the same 32 codes and cost 13 ms an iteration.
- On our extraction as committed, the whole sweep at tt_27C_1v20 took 9,300 to 11,500
  iterations and 41 to 51 s, with no point solved again. Per iteration, loading the 1,427
  devices took 2.35 ms, factoring 1.1 ms and solving 0.44 ms. KLU without ``pivrel`` had
  fallen into gmin stepping 44 times when it was stopped after several minutes, KLU with
  ``pivrel=0.1`` took 41.5 s and Sparse 45.3 s. Sparse is used, because it needed no option
  to stay out of gmin stepping.
- Each net's capacitance on one piece instead of four cut the capacitors from 7,436 to
  4,205, and a dc run from 108 s to 71 s when both ran side by side with other work.

The comparison of our extraction with the whole network is in the dac8 description
(Extraction).
