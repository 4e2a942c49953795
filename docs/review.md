# Review table

The plan's design review found twelve faults, R1 to R12. Each is covered by a test or a recorded run of the project, named below, or is marked as not built yet with the issue that builds it. Tests are in tests/ and run by `make test`. Sign-off rows are in signoff/dac8.toml and run by `signoff run signoff/dac8.toml`.

| ID | Fault | Covered by | State |
|---|---|---|---|
| R1 | CI does not fit in 60 minutes on 2 cores | .ci/run prints the time of each phase; the timed 2-core run and the bench times on the schematic core are recorded below | open: the dc bench now runs in CI at 45 corners and 40 samples on the schematic core, 11 to 24 s a run alone against its 20 s cap on the extracted core, and the whole 2-core CI run took 995 s; the dynamic benches and the extracted core are not in it yet |
| R2 | headroom ignores the switch gate at vdd | The unit-cell stage confirms each candidate that its tables pass by ngspice operating points at the 45 corners with the switch gate at vdd and outp at vdd - 275 mV, and the source and the cascode must each keep VDS - VDSAT of at least 50 mV (unitcell.headroom_failures). tests/test_unitcell.py holds the R2 case test_squeezed_cascode_fails_the_rule (at ss, -40 C, 1.08 V the saturation voltages add up to far less than vdd - 275 mV, but the cascode keeps less than 50 mV), cases 0.1 mV on each side of the rule, and test_table_estimate_against_operating_point. After extraction the own rows unit_current and unit_droop hold at every corner, and tests/test_unit_figures.py compares the droop with the output resistance of the stack | built; the worst margin of the committed sizes is 57.6 mV at fs_m40C_1v08 (designs/dac8/report.md) |
| R3 | INL yield from 20 samples | The unit-cell stage sizes the source from the spread bound 1 / (2 C sqrt(2^8)) = 0.95 % (tests/test_unitcell.py::test_sigma_bound_by_hand, with cases just past the bound) and A_VT read from the kit (tests/test_kit.py::test_lvt_avt). Own row unit_mismatch holds the sigma of 40 samples of two units to 1.34 %, the bound times the square root of two, and tests/test_unit_figures.py::test_pair_spread_against_pelgrom holds the sigma of 400 pairs, drawn in one ngspice process at tt_27C_1v20 on the schematic, within 2^(1/4) either way of the square root of two times the stage's Pelgrom estimate, so a factor of sqrt(2) misses by about five standard errors. With the sizes of commit 757beb0 (source 2.27 x 16.75 um) and over 16,000 samples (signoff sim of the unit bench at 1000 samples on seeds 11, 12, 97691 and 31337 after extraction, 1000 on seeds 11 and 12 on the schematic, and the test's deck at 2000 samples on seeds 1 to 5) the pair read 0.954 % against the estimate of 0.944 %, and perturbing each device's threshold at the operating point puts 0.8 % of that 1 % on the kit's threshold term and 0.4 % on the cascode. The earlier reads of 1.13 % over 100 samples (seed 97691) and 0.88 % over 300 (seed 31337) are the first samples of those 1000-sample runs, so they were sampling scatter. Sizes made for 0.8 of the bound read 1.40 % in that row after extraction, against 1.115 % over 300 samples (`signoff sim signoff/dac8.toml unit --samples 300 --seed 1`), so the stage now sizes for 0.7 of the bound, which covers the scatter of a 40-sample sigma with 99.9 % confidence. The stage checks the spread against the same target (0.665 %), from the source's gm/ID at the typical operating point of each cell, and a source that misses it is scaled at its own W/L and checked again (tests/test_unitcell.py, cases at 0.999 and 1.001 of the target). The committed sizes (source 2.31 x 16.93 um) read 0.928 % in `signoff sim signoff/dac8.toml unit unit_nvt -j 2` | the 200-copy constraint and the DAC-level yield estimate are not built yet (cell front and DAC front) |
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

A clean clone of main at commit fa3a94b was run with `env -i PATH=... PDK_ROOT=... HOME=$(mktemp -d) CI=true JOBS=2 taskset -c 0,1 bash .ci/run` on 2026-12-25. It ended SIGNOFF OPEN with exit 0. The clone had no ../shared beside it, so signoff reported its lock check as not applicable.

| Phase | Wall time (s) |
|---|---|
| apt | 0 |
| venv | 18 |
| size (tables and unit cell, `--jobs 2`) | 162 |
| build | 7 |
| tests (451 passed) | 38 |
| signoff (`-j 2`, dc at 45 corners and 40 samples and supply at 45 corners, both on the schematic core) | 770 |
| total | 995 |

The 85 dc runs took 677 s of the signoff phase, two at a time, so 15.9 s a run. The settle, glitch and zout benches and the extracted core are not in this run, so the total is not yet the figure that the 60-minute budget is judged on.

## Surviving mutants

A seeded draw of 16 one-line source mutants (seed 20261225, over measure, schematic, layout, unitcell, tables and rules) was run through the size, size-check, build and test steps of CI, not through signoff. Nine were killed, six survived and one was not run. The survivors are listed below with the case that now kills each, or the reason it cannot change a result.

| Mutant | Killed by, or why it is equivalent |
|---|---|
| `binary_bits < 2` made `< 4` in slot_segments | tests/test_schematic.py::test_slots_with_two_or_three_binary_bits |
| `0 < inl_yield < 1` made `< 2` in sigma_bound | tests/test_unitcell.py, yields of 1, just past 1, 1.5, 2, 0, just below 0, -0.5 and NaN, each matched on the stage's own message, because NormalDist raises a ValueError of its own |
| the symbol box height `+ 1` made `- 1` | tests/test_schematic.py::test_symbol_pins_lie_within_the_box |
| the switch width rounded to 8 digits instead of 4 | equivalent: the width is twice a whole number of 0.01 um grid steps, so rounding to 4 or 8 decimals gives the same float, and a check of every such width up to 20,000 um found no difference |
| the fill value under the inner masked np.where of Table.at_gm_id | equivalent: the fill is used only where the current is not above zero, and the outer np.where puts -inf at exactly those points |
| MAGIC_TIMEOUT 300 made 600 | equivalent for every Magic run that ends, because each Magic run of the build takes about 1 s, so the time-out only decides when a hung Magic fails the build |

The wiring of the core's data bits had no such case either. tests/test_core.py::test_core_currents holds codes 0, 255 and every single-bit code to their weights, and test_swapped_bits_miss_their_weights swaps XL_b1 with XL_b3, and two decoder inputs, on a copy of the built core and expects both codes of the swapped bits to miss on outp and outn.

## Bench times on the schematic core

Each figure is the ngspice time of one run of `signoff sim signoff/dac8.toml BENCH --schematic -j 1` pinned to one core with taskset, on 2026-12-25 at commit fa3a94b, read from the times at which the runs wrote their data files. The runs of one command follow each other, so a run's time is the gap to the one before it.

| Bench | tt_27C_1v20 | ss_m40C_1v08 | one mismatch sample at tt_27C_1v20 | Cap of the plan (extracted core) |
|---|---|---|---|---|
| dc (256 codes in one .dc) | 11.8 s | 10.5 s | 10.9 s (sample 2), 24.1 s (sample 1) | 20 s |
| supply (three codes) | 4.8 s | 4.6 s | not run | 10 s |

The supply figures are the wall times of the whole command, post script included.

The dc bench as first built (binary code order in HSPICE compatible mode) took 229 s at tt_27C_1v20 and 195 s at ss_m40C_1v08. In ngspice's hsa compatibility mode, which the kit's init selects, every point of the sweep is solved from a cold start, and from a cold start this core needs dynamic gmin stepping, because the cascode drain of each segment is fed by a near-ideal current and set only by the exponential characteristic of its conducting switch. With ngbehavior=ps the same sweep took 47 s but gave other figures (INL 0.150 against 0.059 LSB in one mismatch sample), and leaving the mode before the deck is read changes the mismatch draw, so neither can go into signoff's init lines. The deck now leaves the mode in its control block after the deck is read, applies the codes in Gray order, saves only the load currents and the bit nodes, and uses bypass and KLU (docs/dac8.md, "Static testbenches"). The variants that led there are timed in the kit notes ("The dc sweep of the whole core").

Newton still falls back to gmin stepping at 8 to 46 of the 256 points of a run, and raising itl2 from 50 to 200 or 1,000 did not remove the fallback (46, 42 and 36 fallbacks at ff_27C_1v20, 34, 37 and 35 at tt_m40C_1v20), while each failed Newton attempt took longer. Sample 1 has 32 fallbacks and is the slowest run seen alone. An order that changes one segment at each point (binary upper nibble, Gray lower nibble) gave 40, 36 and 15 fallbacks at ff_27C_1v20, tt_m40C_1v20 and tt_27C_1v20, against 46, 34 and 10, so it was not taken.

### Figures against the deck as first built

The deck as first built and the present deck were run side by side at tt_27C_1v20 and on samples 1 and 2 (`signoff sim ... dc --schematic --corner tt_27C_1v20 --samples 2`, the first deck from a scratch work tree of commit 570e98e). The largest difference of any load current at any code was 27 pA at tt_27C_1v20 and 0.23 pA in the samples, which is 0.00003 LSB. INL, DNL and full scale of both outputs agree to the printed digits (INL 0.058508 and 0.096375 LSB, DNL 0.0523 and 0.081777 LSB, full scale 251.90 and 251.73 uA in samples 1 and 2, INL 0.0024545 LSB and full scale 254.97 uA at tt_27C_1v20), except the DNL of outp at tt_27C_1v20, 0.0000532 LSB against 0.0000415 LSB, a difference of 12 pA at one step.

### The dc template under CACE

Up to commit fa3a94b the dc and supply templates lacked `.include CACE{DUT_path}`, and their seed line held an expression, `int(...)`, that CACE 2.13 cannot evaluate, so no CACE run of them could start. Both are mended, and tests/test_bench.py::test_core_templates_include_the_cell_under_test checks the include. `cace designs/dac8/cace/dac8.yaml -s schematic -p full_scale -j 4` (absolute path of the datasheet) then ran the template with the kit's `.lib` section. Its first run, at tt, 27 C and 1.2 V, wrote load currents within 0.5 pA of those of signoff's tt_27C_1v20 run, with INL 0.0024544 LSB and full scale 254.968 uA. The other runs were stopped, because CACE started ngspice with its default threads, four at a time, and a run took 91 s. One thread per ngspice run under CACE belongs to the own batch driver (dynamic testbench issue).

