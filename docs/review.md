# Review table

The plan's design review found twelve faults, R1 to R12. Each is covered by a test or a recorded run of the project, named below, or is marked as not built yet with the issue that builds it. Tests are in tests/ and run by `make test`. Sign-off rows are in signoff/dac8.toml and run by `signoff run signoff/dac8.toml`.

| ID | Fault | Covered by | State |
|---|---|---|---|
| R1 | CI does not fit in 60 minutes on 2 cores | .ci/run prints the time of each phase; the timed 2-core run is recorded below | first cells only; the caps of the core testbenches are measured with the core schematic and dynamic testbench issues |
| R2 | headroom ignores the switch gate at vdd | own rows unit_current and unit_droop at every corner after extraction, with the switch gate at vdd and outp at vdd - 275 mV (unit testbench); tests/test_unit_figures.py compares the droop of the real cells at tt_27C_1v20 with the output resistance of the stack worked out from the operating point | hand sizes; the 50 mV VDS - VDSAT rule of the sizing stage is built with the unit-cell sizing issue |
| R3 | INL yield from 20 samples | own row unit_mismatch (sigma over 40 samples at most 1.34 %, the plan's 0.95 % unit spread times the square root of two); tests/test_unit_figures.py compares it with the Pelgrom estimate from the kit's A_VT and the source's gm/ID | the 200-copy constraint and the DAC-level yield estimate are not built yet (cell front and DAC front) |
| R4 | a model with swapped edges passes | not built yet | behavioural model stage, with the swapped-edges fault |
| R5 | merge takes yield's sense from the INL row | not built yet | DAC front and merge, with the swapped min and max fault |
| R6 | a failed point with NaN survives the merge | not built yet | cell front and DAC front |
| R7 | settling can never read above its limit | not built yet | dynamic testbench issue (settle testbench and its measure) |
| R8 | the native cascode's model bins | sizing.json keeps the native cascode at L = 0.5 um and its diode at 0.8 um, inside the kit's bin. Both _nvt cells pass drc, lvs and pex in signoff, and the own rows unit_nvt_current and unit_nvt_droop simulate them after extraction at every corner. The bound check of tersize.toml is not built yet | unit-cell sizing issue |
| R9 | one ngspice process per generation | not built yet | cell front |
| R10 | DAC front and corner loop cost | not built yet | DAC front and corner loop |
| R11 | a partial stage output is reused | not built yet | unit-cell sizing issue (stage outputs under a temporary name, keyed by a hash) |
| R12 | the CACE fallback hides failed simulations | not built yet | dynamic testbench issue (own batch driver) |

## R1 phase times

A clean clone of main at commit a4b6ed4 was run with `env -i ... HOME=$(mktemp -d) CI=true JOBS=2 taskset -c 0,1 bash .ci/run` on 2026-12-25. It ended SIGNOFF OPEN with exit 0.

| Phase | Wall time (s) |
|---|---|
| apt | 0 |
| venv | 16 |
| build | 4 |
| tests (112 passed) | 13 |
| signoff (`-j 2`) | 21 |
| total | 54 |

Only the four first cells are built, so these times say nothing yet about the caps of the core testbenches.
