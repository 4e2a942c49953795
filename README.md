# tersize

tersize sizes current-steering DACs on SKY130 from a CACE datasheet. Every sizing is proved by a block that is drawn by tersize's own Magic Tcl generator and checked with the machine's sign-off command. The first design is dac8, an 8-bit segmented DAC (4 thermometer bits and 4 binary bits, 1 uA LSB, 1.2 V supply).

## Commands

The commands below run in flow order. make creates the Python 3.11 environment in `.venv` on first use and installs tersize with CACE into it.

| Step | Command | What it does |
|---|---|---|
| check | `tersize check designs/dac8` | reads the CACE datasheet and tersize.toml, and fails when the datasheet's limits differ from signoff/dac8.limits.toml or CACE does not read it |
| characterize | `tersize characterize designs/dac8 --parameter NAME [--condition NAME=VALUE] [--driver cace\|own]` | runs parameters of the datasheet by CACE, or by the own batch driver when CACE cannot start, and compares each with its limits (exit 1 on a missed limit, 2 on an error) |
| size | `make size` (`tersize size designs/dac8 --until unitcell`) | runs the sizing stages built so far, the gm/ID tables and the unit cell, and writes sizing.json, report.md and unitcell_gm_id.svg into designs/dac8 |
| build | `tersize build designs/dac8` | writes the xschem schematics, their netlists, the testbench decks, a corner file of models, temperature and supply for each corner (for CACE's pvt condition), the layouts and the core's RC extraction that signoff simulates into build/dac8 from sizing.json |
| layout check | `make arraycheck` (`python -m tersize.arraycheck build/dac8/layout/dac8_array.gds`) | reads the source matrix's GDS and fails unless its guard ring is closed on vss, every ring slot holds a dummy on vss and every segment of four or more units has its centroid within a tenth of a pitch of the center |
| core picture | `python -m tersize.coreview build/dac8/layout/dac8_core.gds --png doc/dac8_core.png` | renders the core from its GDS with KLayout and the kit's layer colours, and prints the size of every placed cell and the core's area by function (matrix, slices, decoder, bias, routing) |
| views | `make views` | copies the LEF and the xschem symbol of dac8_core from the build into designs/dac8/views, where signoff's rebuilt check compares them with each new build |
| sign-off | `make signoff` (`signoff run signoff/dac8.toml`) | DRC, LVS, extraction and every row of the specification at every corner and mismatch sample |
| mismatch | `make mc N=300` | runs N mismatch samples of the unit and dc testbenches at tt_27C_1v20 on seeds 10001 and up, apart from signoff's 1 to 40, and prints the worst INL and DNL of both outputs and the worst unit mismatch, each with its sample |
| tests | `make test` | the size check, the build, the layout check, the pytest tests and the sign-off, as CI runs them |

`make dac8` runs the check, the build and the sign-off. CI runs `bash .ci/run`, which installs the system packages that are missing, calls `make test`, prints the time of each phase and ends with the list of open items in signoff/pending.

The last line of `signoff run signoff/dac8.toml` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, together with the rows and cells that are not built yet.

## Terms

A stage is one step of `tersize size` (the gm/ID tables, the unit cell, and later the cascode screen, the fronts and the corner loop). Each stage keeps its output under build/dac8/stages, keyed by a hash of its inputs and of tersize's source, and reuses it only while that key matches. A front is the set of non-dominated candidates of a search: the cell front holds unit cells, and the DAC front holds whole DACs built from cell-front points. The corner loop picks the smallest DAC-front candidate that meets every row at a growing set of corners, adding after each run the corner where a failing row is worst. A row is one line of the specification's table in signoff, a figure with its limits. The specification's rows are in the locked signoff/dac8.limits.toml, and an own row is one that the project adds in signoff/dac8.toml, such as the unit cell's current or outn's INL.

## Tools

The project needs these tools on the machine, with the sky130A PDK in `$PDK_ROOT` (PDK, if it is set, must be sky130A):

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction and every row of the specification at every corner |
| xschem | netlists of the generated schematics and testbench templates |
| Magic | layouts from the Tcl generator, extraction |
| setarch (util-linux) | runs Magic's extraction without address randomisation, so that one layout gives one netlist |
| Netgen | LVS, through signoff |
| ngspice | all simulations |
| Python 3.11 with tkinter | tersize and CACE 2.13, which imports tkinter. Debian's python3.11 has no tkinter and Debian 13 has no package that adds it, so `make venv` refuses it: give a Python 3.11 built with Tk as `make PYTHON=/path/to/python3.11` |

## Layout of the repository

| Path | Contents |
|---|---|
| src/tersize | the tool: the sizing stages (flow, tables, and unitcell with spread, headroom and estimate), report, the cells (cells, logic, matrix, rules), build, xschem, layout (with the Magic generators in tcl/), magic (Magic in batch and the reading of its GDS files), floorplan (the core's rows and channels), extraction (the core's reduced RC netlist), arraycheck (the own layout check of the source matrix), coreview (the core's picture and area by function), bench, datasheet, conditions (the datasheet as CACE reads it), driver (characterization by CACE or the own batch driver), settings (the reader of tersize.toml), pdk (where the kit and its files are found), kit, spice |
| designs/dac8 | tersize.toml (the tool's settings), sizing.json, report.md and unitcell_gm_id.svg (written by `tersize size`, each naming its generator first), the CACE datasheet and testbench templates (cace/), and views/ (the LEF and symbol of dac8_core, copied from the build by `make views`) |
| signoff | dac8.toml, the specification's limits (dac8.limits.toml, a locked copy) and pending |
| doc | the dac8 description (dac8.md) with the core's picture (dac8_core.png, written by tersize.coreview), and the design review table with the recorded runs (design_review.rst) |
| tests | pytest tests, cases/ (inputs we write) and fixtures/ (files from elsewhere, none yet) |
| build | everything generated, ignored by git |

The unit cell, for example, has its topology in src/tersize/cells.py (unit_cell and bias_cell), its layout in src/tersize/layout.py with the Magic Tcl generator in src/tersize/tcl/tersize.tcl, and its sizing in src/tersize/unitcell.py, with the spread rule in spread.py, the headroom rule in headroom.py and the table estimates in estimate.py.
