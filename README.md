# tersize

tersize sizes current-steering DACs on SKY130 from a CACE datasheet. Every sizing is proved by a block that is drawn by tersize's own Magic Tcl generator and checked with the machine's sign-off command. The first design is dac8, an 8-bit segmented DAC (4 thermometer bits and 4 binary bits, 1 uA LSB, 1.2 V supply).

## Getting started

Two commands do all the set-up on a fresh machine, because make creates the Python 3.11 environment in `.venv` and installs tersize with CACE into it:

    make dac8    # build dac8 from designs/dac8/sizing.json and run its sign-off
    make test    # the size check, the tests, the build and the sign-off, as CI runs them

CI runs `bash .ci/run`, which installs the system packages that are missing, calls `make test`, prints the time of each phase and ends with the list of open items in signoff/pending.

## Tools

The project needs these tools on the machine, with the sky130A PDK in `$PDK_ROOT`:

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction and every row of the specification at every corner |
| xschem | netlists of the generated schematics and testbench templates |
| Magic | layouts from the Tcl generator, extraction |
| Netgen | LVS, through signoff |
| ngspice | all simulations |
| Python 3.11 with tkinter | tersize and CACE 2.13, which imports tkinter. Debian's python3.11 has no tkinter and Debian 13 has no package that adds it, so `make venv` refuses it: give a Python 3.11 built with Tk as `make PYTHON=/path/to/python3.11` |

The last line of `signoff run signoff/dac8.toml` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, together with the rows and cells that are not built yet.

## Layout of the repository

| Path | Contents |
|---|---|
| src/tersize | the tool: the sizing stages (flow, tables, unitcell), build, schematic, layout, bench, datasheet, kit, spice |
| designs/dac8 | tersize.toml (the tool's settings), sizing.json, report.md and unitcell_gm_id.svg (written by `tersize size`, each naming its generator first), the CACE datasheet and testbench templates (cace/) |
| signoff | dac8.toml, the specification's limits (dac8.limits.toml, a locked copy) and pending |
| docs | the design description (dac8.md) and the review table of the plan's findings (review.md) |
| doc | the design review cases |
| tests | pytest tests, cases/ (inputs we write) and fixtures/ (files from elsewhere) |
| build | everything generated, ignored by git |

`tersize build designs/dac8` writes the xschem schematics, their netlists, the testbench decks and the layouts into build/dac8/.

`tersize size designs/dac8 --until unitcell` runs the sizing stages that are built so far, the gm/ID tables and the unit cell, and writes sizing.json, report.md and the gm/ID plot into designs/dac8. Stage outputs are kept under build/dac8/stages and reused while their inputs repeat. `make size` runs it with the machine's cores.
