# Review table

The plan's design review found twelve faults, R1 to R12. Each is covered by a test or a recorded run of the project, named below, or is marked as not built yet with the issue that builds it. Tests are in tests/ and run by `make test`. Sign-off rows are in signoff/dac8.toml and run by `signoff run signoff/dac8.toml`.

| ID | Fault | Covered by | State |
|---|---|---|---|
| R1 | CI does not fit in 60 minutes on 2 cores | .ci/run prints the time of each phase; the timed 2-core run and the bench times on the schematic core are recorded below | open: the dc bench takes 229 s a run against its 20 s cap, so it is not run in CI yet |
| R2 | headroom ignores the switch gate at vdd | The unit-cell stage confirms each candidate that its tables pass by ngspice operating points at the 45 corners with the switch gate at vdd and outp at vdd - 275 mV, and the source and the cascode must each keep VDS - VDSAT of at least 50 mV (unitcell.headroom_failures). tests/test_unitcell.py holds the R2 case test_squeezed_cascode_fails_the_rule (at ss, -40 C, 1.08 V the saturation voltages add up to far less than vdd - 275 mV, but the cascode keeps less than 50 mV), cases 0.1 mV on each side of the rule, and test_table_estimate_against_operating_point. After extraction the own rows unit_current and unit_droop hold at every corner, and tests/test_unit_figures.py compares the droop with the output resistance of the stack | built; the worst margin of the committed sizes is 57.0 mV at fs_m40C_1v08 (designs/dac8/report.md) |
| R3 | INL yield from 20 samples | The unit-cell stage sizes the source from the spread bound 1 / (2 C sqrt(2^8)) = 0.95 % (tests/test_unitcell.py::test_sigma_bound_by_hand, with cases just past the bound) and A_VT read from the kit (tests/test_kit.py::test_lvt_avt). Own row unit_mismatch holds the sigma of 40 samples of two units to 1.34 %, the bound times the square root of two, and tests/test_unit_figures.py compares it with the Pelgrom estimate. Sizes made for 0.8 of the bound read 1.40 % in that row after extraction, against 1.115 % over 300 samples (`signoff sim signoff/dac8.toml unit --samples 300 --seed 1`), so the stage now sizes for 0.7 of the bound, which covers the scatter of a 40-sample sigma with 99.9 % confidence. The committed sizes read 0.94 % in `signoff run signoff/dac8.toml -j 5` on 2026-12-25 | the 200-copy constraint and the DAC-level yield estimate are not built yet (cell front and DAC front) |
| R4 | a model with swapped edges passes | not built yet | behavioural model stage, with the swapped-edges fault |
| R5 | merge takes yield's sense from the INL row | not built yet | DAC front and merge, with the swapped min and max fault |
| R6 | a failed point with NaN survives the merge | not built yet | cell front and DAC front |
| R7 | settling can never read above its limit | not built yet | dynamic testbench issue (settle testbench and its measure) |
| R8 | the native cascode's model bins | tersize.toml gives search bounds for each device, and datasheet.load_settings checks them against the bins that kit.bins reads from the kit's models, before any simulation. tests/test_settings.py::test_native_cascode_of_1um_stops_size_before_any_simulation runs `tersize size` with a native L bound of 1 um, and test_bounds_on_the_bin_edges_pass and test_bounds_past_the_bins_fail hold the bounds just inside and just past each bin edge. Both _nvt cells pass drc, lvs and pex, and the own rows unit_nvt_current and unit_nvt_droop simulate them after extraction at every corner | built |
| R9 | one ngspice process per generation | not built yet | cell front |
| R10 | DAC front and corner loop cost | not built yet | DAC front and corner loop |
| R11 | a partial stage output is reused | Each stage builds into a temporary folder and renames it when complete, keyed by a hash of its inputs, the kit's model files, ngspice's version, tersize's version and tersize's own source (flow.run_stage). tests/test_flow.py::test_interrupted_stage_leaves_nothing_to_reuse interrupts a stage halfway and test_killed_stage_leaves_only_a_partial_folder_that_is_not_reused kills the process, and both find nothing to reuse | built |
| R12 | the CACE fallback hides failed simulations | not built yet | dynamic testbench issue (own batch driver) |

## R1 phase times

A clean clone of main at commit 8f4dacb was run with `env -i ... HOME=$(mktemp -d) CI=true JOBS=2 taskset -c 0,1 bash .ci/run` on 2026-12-25. It ended SIGNOFF OPEN with exit 0.

| Phase | Wall time (s) |
|---|---|
| apt | 0 |
| venv | 25 |
| size (tables and unit cell, `--jobs 2`) | 177 |
| build | 8 |
| tests (448 passed) | 38 |
| signoff (`-j 2`, with the supply bench on the schematic core at 45 corners) | 126 |
| total | 374 |

The dc bench is not in this run (see below), so the total says nothing yet about the 60-minute budget with the core's static and dynamic rows.

## Bench times on the schematic core

Each figure is the wall time of one `signoff sim signoff/dac8.toml BENCH --schematic --corner CORNER --samples 0` on one core, on 2026-12-25, with the dc bench listed in a working copy of signoff/dac8.toml.

| Bench | tt_27C_1v20 | ss_m40C_1v08 | Cap of the plan (extracted core) |
|---|---|---|---|
| dc (256 codes in one .dc) | 229 s | 195 s | 20 s |
| supply (three codes) | 5.4 s | not run alone | 10 s |

The dc bench misses its cap by a factor of ten. In ngspice's hsa compatibility mode, which the kit needs, every point of the sweep falls back to dynamic gmin stepping, even where nothing in the circuit changes between points. A deck with only the bias, the array and the switch cells does the same, while the latch and the decoder alone, and the unit testbench, converge without it. With ngbehavior=ps the same sweep took 47 s but gave other figures (INL 0.150 against 0.059 LSB in one mismatch sample), so that mode is not a way out. Tighter or looser reltol, larger itl2, gmin, rshunt (short of 1 MOhm, which upsets the bias) and pivoting options did not remove the fallback. A later probe found the main cause. In HSPICE compatibility mode ngspice-45 solves every point of a .dc sweep as a new operating point from the junction start instead of continuing from the previous point, and from a cold start this core needs gmin stepping, because the cascode drain of each segment is fed by a near-ideal current and set only by the exponential characteristic of its conducting switch. Leaving hs mode after the deck is read (`unset ngbehavior`, then sourcing a script file whose first line is `*ng_script`, in the control block before the sweep) kept the figures of the reference run within 0.00001 LSB and 0.0001 uA, and cut the run from 229 s to 149 to 180 s, or to 100 s with `option noopiter`. Leaving hs mode before the deck is read changes the mismatch draw, so it cannot go into signoff's init lines. Even with no fallback at all the core needs about 25 to 30 Newton iterations at each step that flips latches, which is about 30 s a run. The dc bench therefore stays out of signoff/dac8.toml until a run fits its cap, and its rows stay on signoff/pending.
