# dac8

dac8_core is an 8-bit segmented current-steering DAC for a 1.2 V supply. The four MSBs select 15 thermometer segments of 16 units and the four LSBs select binary segments of 8, 4, 2 and 1 units, so full scale is 255 units of 1 uA. Each unit is an nfet_01v8_lvt current source below a cascode, and each segment steers its current to outp or outn through a switch pair.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.2 V nominal, 1.08 V to 1.32 V |
| vss | ground | |
| d[7:0] | input | code, d[7] is the MSB |
| clk | input | latch enable, transparent while high. The settling time is measured with d set at least 2 ns before clk rises and held until clk falls, clk falling 5 ns after it rises, and edges of 80 ps |
| iref | input | 1 uA reference current into the block |
| outp | output | sinks code x 1 uA |
| outn | output | sinks (255 - code) x 1 uA |

## Built cells

### dac8_unit

One unit source (nfet_01v8_lvt), one cascode and a switch pair (nfet_01v8_lvt), at unit size. The cascode is the type that sizing.json chooses, nfet_01v8_lvt for now. dac8_unit_nvt holds the native nfet_03v3_nvt cascode instead, so that both types stay drawn and checked.

| Port | Description |
|---|---|
| outp, outn | switch drains |
| dp, dn | switch gates |
| vbias | source gate, the iref line of dac8_bias |
| vcas | cascode gate |
| vss | ground and substrate |

A conducting switch has its gate at vdd, so the cascode drain sits one VGS below vdd whatever outp does. The switches are therefore wide (5 um for 1 uA, a current density of 0.2 uA/um set in tersize.toml), and the unit testbench judges the cell at that condition with outp at vdd - 275 mV, the lowest level that the full-scale row allows.

### dac8_bias

A diode-connected copy of the unit source with its cascode takes the 1 uA that flows into iref, and its gate line is shared by every unit source. A second copy of the source draws the same current through a pfet_01v8_lvt mirror into a long diode-connected device, which makes the cascode gate voltage vcas. The mirror uses pfet_01v8_lvt because pfet_01v8 has a threshold near 1 V at the slow corners, which leaves no room at 1.08 V. Its output device keeps only about 0.22 V at ss, -40 C, 1.08 V, so the mirror is long (8/4 um), which keeps its output within 5 % of its input there, where a 2/1 um mirror lost 14 %. dac8_bias_nvt uses the native type for both cascodes.

vcas also carries a gate capacitor, an nfet_01v8 of 100/10 um in ten fingers (1,000 um²) with its source, drain and body on vss. It holds about 7.3 fF/um² at the vcas level at every process corner, so about 7.3 pF. Without it, vcas had 1.20 pF and 203 kohm at its operating point, about 245 ns, and only the 1 uA diode restored it. The rising switch gates of a full step coupled charge into vcas, the source drains followed it, and through the Cgd of the 255 sources (21.9 fF each) so did iref, whose own time constant is microseconds. In the settle deck at fs_m40C_1v32 that left vcas 3.7 mV and outp 0.44 LSB above their levels 30 ns after the 0 to 128 edge. A faster diode does not help much, because the long diode's own gate makes a time constant of about 20 ns, and a diode branch of 8 uA left 0.13 LSB where an ideal 8 pF on vcas left 0.09 LSB. A capacitor of 30 pF on iref took off only another 0.03 LSB. With 8 pF on vcas, vcas kept about 0.5 mV of the kick, which we put down to the unequal coupling of dp and dn to vcas in the layout (0.32 fF from each dp trunk, none listed from dn). Those figures are from copies of the settle deck at fs_m40C_1v32 with ideal capacitors and sources added by hand. With the drawn capacitor outp lies 0.015 to 0.066 LSB from its level 30 ns after the edge at all 45 corners (Results on the extracted core).

The outputs reach their levels only once the 1 uA reference has charged the gate line of the unit sources, which is slow: with the supply and the reference ramped up together over 1 us at code 128, both outputs came within 0.5 LSB of their levels 57.3 to 61.2 us after the start (ff_125C_1v32, ss_m40C_1v08 and tt_27C_1v20), and 117.7 us after the start of a 100 us ramp at tt_27C_1v20 (copies of the settle testbench with the ramped sources, under `signoff sim` at commit 1e02343).

| Port | Description |
|---|---|
| iref | reference current in, and the gate line of the unit sources |
| vcas | cascode gate voltage out |
| vdd, vss | supply |

### Core cells

dac8_core and the cells below it are written by `tersize build` as schematics and netlisted by xschem, and drawn by our Magic generators (Layout). signoff checks the layouts of every cell, and the rows of dac8_core are simulated on its extraction (Extraction). The hand rules that size the logic are in src/tersize/rules.py, and their reasons are given under Logic sizing.

| Cell | Contents |
|---|---|
| dac8_switch1, 2, 4, 8, 16 | the cascode and the switch pair of one segment, each one multi-finger device with the width of the unit times the weight, so the width per uA and with it the cascode drain voltage stay those of the unit. The switches and the cascode use fingers of at most 10 um (8 switch and 4 cascode fingers at weight 16, instead of 32 and 16), because Magic extracts every finger as its own transistor. The cascode's 8.28 um fingers fall in a wider model bin than the unit's 2.07 um, which raises the core's output impedance by about a quarter |
| dac8_latch | gated SR latch of four NAND gates of nfet_01v8 and pfet_01v8 and an input inverter. While clk is high, sb = not (clk and d) and rb = not (clk and not d) set or reset a cross-coupled pair of NAND gates, whose outputs are the switch gates dp and dn themselves, sized for the gates of the weight-16 switches. While clk is low, sb and rb stay high and the pair holds |
| dac8_decoder | 4-to-15 thermometer decoder of inverters and NAND gates. Each t_k, high when d[7:4] exceeds k, is a NAND gate that drives its line to the latch row, and its inputs are the complements of the products of its smallest sum of products, an input inverter for a single bit and a NAND gate of the bits for a longer product |
| dac8_array | the 16 x 16 source matrix with 255 unit sources, one spare dummy and a ring of 68 dummies, every dummy terminal on vss. Devices are named by slot (XU_row_col, XD_row_col) |
| dac8_core | dac8_bias, dac8_array, dac8_decoder, 19 latches and 19 switch cells, 858 devices in the schematic and 1,147 transistors in the extraction |

The segments of four or more units take whole quarter-turn orbits of slots about the matrix centre, so their centroids lie at the centre. The 2-unit segment takes one diagonal of the four central slots, and the 1-unit segment and the spare dummy take the other, which leaves the 1-unit segment 0.71 slot pitch from the centre.

Within a quarter-turn orbit the linear part of a gradient cancels, and so do its x·y and x² − y² parts. What is left to second order is the sum of the squared radii of a segment's slots, so the orbits are shared out to bring each segment's sum as near its share by weight as the orbits allow. Every segment of four or more units comes within 2 % of its share.

### Logic sizing

The latch, the switch drivers and the decoder use nfet_01v8 and pfet_01v8 at the shortest length of 0.15 um, because they only switch. The smallest nfet is 0.42 um wide, the narrowest model bin. Every gate is an inverter or a NAND gate, so a node that rises does so through a single pfet. At ss and sf, -40 C and 1.08 V a pfet_01v8 gives only about 7 uA per um, and the compound gates and clocked inverters used before, with two to four pfets in series, left the decoder's outputs and the latch's storage nodes too slow to be written while clk was high (Results on the extracted core).

Every pull-up is three times as wide as the pull-down it opposes, which balances the two at tt, and a stack of k nfets is k times as wide as a single one. No gate is ratioed, so its levels hold at any ratio.

| Gate | nfet (um) | pfet (um) | Reason |
|---|---|---|---|
| decoder line gate, t_k | 4 per input in series | 12 | drives about 150 fF of line along the latch row |
| decoder input inverter and product gate | pfet / 3 per input | a quarter of the gate width it drives | fanout of four; the inverter of d[7] drives eight line gates, 44 um in four fingers |
| latch input inverter, db | 2 | 6 | db is one of three pfet stages between a falling d[7] and dn |
| latch write gates, sb and rb | 2 each | 3 (d or db), 12 (clk) | the clk pfet holds sb and rb at vdd while d moves |
| latch storage and driver gates, dp and dn | 3 each | 12 each | pfet 0.15 of the 80 um gate of the weight-16 switch |

The decoder's gates are single fingers up to 12 um wide, because Magic extracts each finger as its own transistor. Only the input inverters of d[7:5], the product gate of d[7] and d[6] and the four nfets of the line gate of t0 take two to four.

The storage nodes of the latch are the switch gates. When clk rises with d high, sb falls and pulls dp up through its 12 um pfet. dn falls only once dp has turned off the 12 um pfet above dn, and then through two 3 um nfets in series, which pull like an eighth of the pfet. So dn goes only when dp is near vdd, and dp and dn cross high: one switch of a pair is on before the other turns off, and the segment current always has a path to an output. In the settle deck on the extracted core they crossed at 84 to 87 % of vdd at ss_m40C_1v08 and ff_m40C_1v32 (the gates of four segments, both steps, in a build with the latch input inverter of 1 and 3 um, which does not drive the gates), where the latch of clocked inverters crossed above 94 %.

In each write gate the clk nfet sits next to the output. With d next to the output, a change of d while clk was low shared the charge of sb with the gate's inner node, sb dipped and opened the driver pfet above dp a little, and the hold case of the settle testbench read 0.505 LSB at ff_125C_1v32, in a build with a latch input inverter of 1 and 3 um. With the clk nfet next to the output it read 0.442 LSB, with the clk pfet widened from 3 to 12 um 0.333 LSB, and with the committed sizes it reads 0.294 LSB. d still couples into sb through the d pfet, and sb into dp through the driver pfet. The latch holds 18 devices, against 24 before.
### Unit testbench

The testbench feeds 1 uA from vdd into dac8_bias and holds two dac8_unit cells at the code-255 condition (dp at vdd, dn at vss, outn at vdd). outp of the first unit is swept from vdd - 275 mV to vdd - 325 mV and outp of the second is held at vdd - 275 mV. It prints three figures.

| Figure | Definition | Own row |
|---|---|---|
| iout_ua | unit current at outp = vdd - 275 mV | 0.92 to 1.08 uA at every corner |
| droop_pct | 100 (i1 - i1 at vdd - 325 mV) / i1 | at most 0.15 % at every corner |
| mismatch_pct | 100 (i1 - i2) / mean of the two | sigma at most 1.34 % over 40 samples |

With the sizes of commit 757beb0 (source 2.27 x 16.75 um), over 1000 samples each, the extracted pair read 0.948, 0.959, 0.960 and 0.926 % at seeds 11, 12, 97691 and 31337, and the schematic pair 0.936 and 0.928 % at seeds 11 and 12, against the stage's estimate of 0.944 % (`signoff sim signoff/dac8.toml unit --samples 1000 --seed S`). Short runs scatter widely: the first 100 samples of seed 97691 read 1.13 % and the first 300 of seed 31337 read 0.88 %.

The droop limit is the one that a 33 MOhm unit impedance gives, which is what 0.5 LSB of INL needs over the output swing. The mismatch limit is the plan's unit spread of 0.95 % times the square root of two, because the figure is the difference of two units.

A second testbench (unit_nvt) does the same with dac8_unit_nvt on dac8_bias_nvt, and its current and droop are held to the same own limits (rows unit_nvt_current and unit_nvt_droop). Its mismatch is not judged, because the source, which sets the spread, is the same device in both cells.

## Sizing

`tersize size designs/dac8 --until unitcell` writes sizing.json and designs/dac8/report.md, and `make size-check`, which `make test` runs, fails when the committed sizing.json differs from what the stage makes. The tables stage sweeps nfet_01v8_lvt and nfet_03v3_nvt at the five processes and three temperatures and stores id, gm, gds, vth, vdsat and cgg per unit width. It does so at three widths (0.42, 1 and 2 um), because a narrow device falls into another model bin. With 2 um tables alone, the ns of the first hand-sized native cascode (diode 0.42 x 0.8 um) came out up to 37 mV below its operating point, and with the 0.42 um tables added, up to 15 mV. The gm/ID plot shows the source at the corners of the stretch rows, which are the typical corner and the two process extremes.

The unit-cell stage takes the candidates in rising source gm/ID. For each, the source gets the gate area at which its Pelgrom spread is 0.7 of the 0.95 % bound, at a VDS of 0.3 V near its operating point, because at 0.2 V, near its triode edge, a long source has a gm/ID about 12 % lower. The switch and the cascodes follow the rules of tersize.toml, and the cascode diode of each type is chosen from the tables by a golden-section search over its L, which sets the split of the headroom between source and cascode. A candidate that the table estimate gives 50 mV at every corner then goes to ngspice operating points of the unit and the bias at the 45 corners, and the first that holds there is taken.

The spread is confirmed against the same target that the source is sized for (0.7 of the bound, 0.665 %), with the source's gm/ID taken from the operating point of each cell at the typical corner of the datasheet (tt_27C_1v20). In the run that made the committed sizes, that gm/ID came out 0.03 % to 1.6 % above the gm/ID at which the tables had sized the candidate, so a candidate sized by the tables alone can miss the target. A candidate that keeps the headroom but misses the spread is therefore scaled at its own W/L, which keeps its current density and gm/ID nearly unchanged, to the gate area that the target needs at the gm/ID of its operating point, and it is confirmed again, at most twice. A margin or gm/ID that is not a number fails the candidate. The report lists every candidate with the table estimate of its worst margin, its worst margin by ngspice and the Pelgrom estimate of its spread.

| Device | W (um) | L (um) | nf |
|---|---|---|---|
| source | 2.31 | 16.93 | 1 |
| switch, each | 5 | 0.15 | 2 |
| cascode, nfet_01v8_lvt | 2.07 | 1 | 1 |
| cascode, nfet_03v3_nvt | 1.83 | 0.5 | 1 |
| bias mirror, pfet_01v8_lvt | 8 | 4 | 2 |
| cascode diode, nfet_01v8_lvt | 1 | 19.67 | 1 |
| cascode diode, nfet_03v3_nvt | 0.42 | 0.87 | 1 |

These are the sizes of the committed sizing.json, which the stage reached from the candidate at gm/ID 7.5 /V (2.27 x 16.75 um) after two resizings. At tt_27C_1v20 the source runs at gm/ID = 7.58 /V with the nfet_01v8_lvt cascode and 7.62 /V with the native one, so the Pelgrom estimate of its spread is 0.661 % and 0.665 %, against the target of 0.665 %. The least headroom margin is 57.6 mV, on the source at fs_m40C_1v08, with the nfet_01v8_lvt cascode (designs/dac8/report.md).

## Layout

Every cell but the source matrix is drawn by our row generator (src/tersize/tcl/tersize.tcl), which `tersize build designs/dac8 --only layout` runs in batch. Every transistor comes from the kit's device generator at the sizes of sizing.json, and the devices are placed in one row, nfets first and then pfets, and flattened into the cell.

Source and drain contacts rise on met2 to met1 tracks above the row, one track per net, packed into as few rows as fit. Contacts on the bulk net drop instead to a p+ tap strip on vss below the nfets, and to an n+ tap strip on vdd inside the nwell of the pfets. A strip has single contacts at most 5 um apart, because a contact along its whole length adds a resistor node per cut to the RC extraction. Gate pads are joined by met1 bars that reach a met2 column left of each device.

The ports of dac8_unit and dac8_unit_nvt are labelled on met1 in the top cell, in the port order of the subcircuit. Every cell that dac8_core places instead brings each port on met3 to its top or bottom edge, where it is labelled. The met3 riser starts on a via of the port's own net, at the end of one of its met2 columns, on its met1 track clear of other met2, or on its tap strip, so it crosses no met2 of another net. Risers keep 0.7 um apart where their spans overlap. vdd and vss rise from their tap strips at least every 8 um, each riser labelled with the port's name. The native cascodes of the _nvt cells carry the thick-oxide marker (hvi, GDS 75/20), and each device keeps at least 3 um to its neighbours, so the edge of the marker stays clear of thin devices. The cells are not packed for area yet. Each is a single row, and the width of dac8_unit comes mostly from its 16.93 um source.

A cell may name a shield net and a set of quiet nets. The generator then packs the tracks of the other nets first, draws a full-width track of the shield net above them, and puts the quiet nets' tracks above that, so no other net's track runs beside a quiet one. The shield joins its net through a via stack on each of the net's met3 risers that crosses it clear of every met2 column, and the build fails when none does. dac8_latch uses it with vss as the shield and dp, dn and the inner nodes of their gates as the quiet nets, because its storage nodes are the switch gates, and a kick from d, db, clk, sb or rb reaches outp through the switches' Cgd while the latch holds.

| Cell | Size (um) |
|---|---|
| dac8_unit | 28.41 x 8.145 |
| dac8_unit_nvt | 29.71 x 8.145 |
| dac8_bias | 193.91 x 15.815 |
| dac8_bias_nvt | 178.21 x 15.815 |
| dac8_switch1 | 7.925 x 10.34 |
| dac8_switch2 | 7.925 x 15.34 |
| dac8_switch4, 8 | 8.965, 12.175 x 15.65 |
| dac8_switch16 | 18.595 x 15.65 |
| dac8_latch | 49.115 x 23.655 |
| dac8_decoder | 359.365 x 43.045 |

The sizes are the bounding boxes of the GDS files that `tersize build designs/dac8` wrote from the committed sizing.json.

### Source matrix layout

dac8_array is drawn by a second generator (src/tersize/tcl/array.tcl). The unit source is drawn once by the kit's device generator into its own cell, dac8_array__MU, and that cell is placed in each of the 18 x 18 slots of the schematic, the 16 x 16 matrix and its ring of dummies. The slot of every device is read from its name in the schematic (U_row_col, D_row_col), so the layout holds exactly the slot plan of the schematic. The gate runs along x, so a slot is as wide as the 16.93 um channel plus its contacts. The pitch is 18.01 um in x and 3.815 um in y.

| Layer | Use |
|---|---|
| met1 | the kit's contact columns and gate strip, a vss strap under every row, the guard ring |
| met2 | a drain stub in each unit slot, a vbias strap over the gate pads of every unit row, vbias spines left and right of the ring, one channel track per segment below the ring |
| met3 | drain tracks, one per segment in each column where the segment has units, from its highest unit down to its channel track |

Each unit takes its drain on a met2 stub to its segment's met3 track, which lies over the channel of the slot at a fixed place per segment (0.8 um apart, s14 first and b0 last). The met3 tracks run down over the guard ring to a channel of 19 met2 tracks, where each segment is joined and labelled. Every source drops to the vss strap below its row, and the straps end on the guard ring at both sides. The gate pads are joined by one via each to the vbias strap of their row. A dummy has its drain and its gate strip joined to its source on met1, so every terminal is on vss.

The guard ring is a p+ tap 0.6 um wide with contacts, li1 and met1 over its whole length, closed around the matrix and its dummies. Under every vss strap a small p+ tap with a single contact sits below each source column, because Magic's rules want every n-diffusion within 15 um of a p-tap (LU.2) and the middle of the matrix is 40 um from the ring. The taps are kept small because the RC extraction grows with them. A continuous contacted tap under every strap gave over 200,000 resistors on vss, and the single-contact taps give 7,394 resistors in all (`signoff extract signoff/dac8.toml dac8_array`, 19 s on one core).

The array is 329.38 x 86.595 um (28,523 um²) in the GDS of `tersize build designs/dac8` from the committed sizing.json. The 324 gates take 44 % of it.

The segment, vbias and vss ports drop on met3 to the bottom edge of the array, where they are labelled. vss drops from both lower corners of the ring and from five bands between slot columns that no segment uses. Each segment's drop lies in the free band between two slot columns, clear of the drain tracks, and its channel track reaches it.

Our own layout check (src/tersize/arraycheck.py, `make arraycheck`) reads the GDS through KLayout's netlist extraction. It finds the guard ring closed on tap, li1 and met1 and on vss, a dummy with every terminal on vss at each of the 68 ring positions, one device at each slot, and the centroid of every segment of four or more units within a tenth of a pitch of the matrix center. It prints the offset of every segment. On the array above, the 15 thermometer segments and b3, b2 and b1 sit at the center, and b0 at -0.5 pitch in x and +0.5 pitch in y (-9.005 um, +1.907 um), which is its central slot.

### Core layout

dac8_core is assembled by src/tersize/floorplan.py from the drawn cells, in four rows with a routing channel between each pair.

| Row, from the top | Cells | Ports on the edge facing the channel below or above |
|---|---|---|
| top | dac8_bias, dac8_array | every port, on the bottom edge |
| switch | the 19 switch cells, t14 to t0 and b3 to b0 | src, vcas, outp, outn on top; dp, dn, vss below |
| latch | the 19 latches, in the same order | dp, dn, vdd, vss on top; d, clk below |
| decoder | dac8_decoder | every port, on the top edge |

Each switch sits centred over its latch. A channel holds one met4 trunk per net, 0.4 um wide (1.2 um for outp, outn, vdd and vss), and every pin reaches its trunk on a met3 line straight up or down from the cell edge. Where a pin from above and a pin from below lie closer than 0.7 um, the net of the upper pin takes the higher track, so the two lines never meet. The trunks are packed into tracks from the top, leftmost first, in the order those constraints allow. vdd and vss have a trunk in every channel, joined by met3 straps left of the rows. Each port of the core is labelled at the left end of its trunk, on met4.

The build also writes Magic's abstract of the core (`lef write -hide`) to build/dac8/lef. Its pins carry the directions of the datasheet's pin table, and vdd and vss are marked as power and ground. That LEF and the xschem symbol of the core are committed in designs/dac8/views by `make views`, and signoff's rebuilt check fails when a build differs from them. Track order breaks ties by net name, so the same sizing.json gives the same layout whatever Python's hash seed.

The core is 977.58 x 230.145 um (224,985 um²) from the committed sizing.json, 11 times the 20,000 um² of the core_area stretch row, with an aspect of 4.25 to 1. Its width is set by the latch row, 19 single-row latches of 49.1 um each. The picture below and the tables are written by `python -m tersize.coreview build/dac8/layout/dac8_core.gds --png doc/dac8_core.png`, which renders the GDS with KLayout and the kit's layer colours and reads the box and placements of every cell from it (run at commit 5be0eb1's layout). Routing is the box less the cells' boxes: two thirds of the core are channels and the gaps between cells of unequal width.

![dac8_core rendered from its GDS by tersize.coreview](dac8_core.png)

| cell | width (um) | height (um) | placed | area (um2) |
|---|---|---|---|---|
| dac8_array | 329.38 | 86.60 | 1 | 28,523 |
| dac8_bias | 193.91 | 15.82 | 1 | 3,067 |
| dac8_decoder | 359.37 | 43.04 | 1 | 15,469 |
| dac8_latch | 49.12 | 23.66 | 19 | 22,074 |
| dac8_switch1 | 7.93 | 10.34 | 1 | 82 |
| dac8_switch16 | 18.59 | 15.65 | 15 | 4,365 |
| dac8_switch2 | 7.93 | 15.34 | 1 | 122 |
| dac8_switch4 | 8.96 | 15.65 | 1 | 140 |
| dac8_switch8 | 12.18 | 15.65 | 1 | 191 |

| function | area (um2) | share |
|---|---|---|
| matrix | 28,523 | 12.7 % |
| slices | 26,974 | 12.0 % |
| decoder | 15,469 | 6.9 % |
| bias | 3,067 | 1.4 % |
| routing | 150,953 | 67.1 % |

The latch and decoder rows hold 37,500 um² of cells, more than the source matrix. A floorplan of one slice per segment under the matrix, with the latch drawn narrower and the decoder in more than one row, is the next step (signoff/pending, todo:stretch:core_area).

signoff's drc, lvs and pex pass on dac8_core and on every cell below it, and its rows are simulated on the extraction below.

## Extraction

signoff simulates the rows of dac8_core on our own extraction, which `tersize build` writes to build/dac8/extracted/dac8_core.spice (src/tersize/extraction.py and src/tersize/tcl/extract.tcl). signoff's lvs still matches it against the schematic and checks that it holds at least half of Magic's wiring capacitance. It holds all of it, 12.27 pF.

Magic extracts the flattened core twice, once with the capacitance of every net and once with the resistor network of every net but vdd and vss. The resistor networks are then reduced:

- pieces of a net joined by less than 30 ohm become one node. A signal net of the core carries at most the 255 uA of outp or outn, so a merged resistor moves a node by 8 mV at most, and on outp and outn that is taken up by the cascodes.
- inner pieces with at most three resistors, which hold no device terminal and no port, are removed exactly, in series or as a star turned into a mesh.
- each net's capacitance from the first extraction is placed on one of its pieces, its electrical centre: the piece with the least summed resistance to the net's other pieces, with ties to the first name. Every capacitor adds entries to ngspice's matrix even in a dc sweep, and spreading it over four pieces made a dc run a third slower. An earlier rule took the piece at the middle of Magic's own piece capacitances, which moved with the way round Magic drew a network.

Magic keeps some of its tables in the order of their memory addresses, so it wrote its devices and pieces in another order in every run, even from one GDS, and it even drew the resistor network of a few nets of the latch and decoder the other way round. ngspice's Newton path and run time follow that order. The build therefore runs Magic with address randomisation turned off (`setarch -R`), with a small environment of its own, in a folder under /tmp whose path has the same length wherever the build is, because a longer path moves Magic's later allocations. Magic then writes the same files byte for byte. On top of that, every piece is named after its net and its place in the layout (from Magic's .res.ext file), as in `a_23929_34514__p23987_33982`, and pieces that share a net and a place, the layers of a via stack, are told apart by the resistors and devices they join. The devices are numbered in the order of their terminals, and every list of the netlist is sorted. Magic prints six digits, and a value that sits on a rounding edge (474.8555 ohm in every latch) came out with either last digit, so each resistor is rounded to four digits as it is read. Two extractions of one layout are byte-equal, which tests/test_extraction.py checks by a second extraction of the built core and by Magic's output with its pieces renumbered and its lines shuffled under fixed seeds.

The supplies keep only their capacitance, as power nets usually do in sign-off extraction. The reason is run time. Magic's whole RC network (signoff's parasitics = "rc") holds 30,182 resistors, 19,791 of them on vss, and one run of the dc testbench on it took 17 minutes at tt_27C_1v20, with five points solved again. On our extraction (1,237 transistors since the cascode fingers were widened, with 2,118 resistors and 4,171 capacitors) the same run took about 40 s on one core. With the NAND latch and decoder the extraction holds 1,147 transistors, 1,918 resistors and 3,412 capacitors. The price is the drop on the supplies. At tt_27C_1v20 the whole network gave full scale 252.83 uA, INL 0.0070 LSB and DNL 0.0036 LSB, and our extraction gives 254.95 uA, 0.0076 LSB and 0.0025 LSB. The two netlists differ in the supplies' resistance and in the merged pieces, and only the supplies carry the full-scale current, so we put the 0.8 % of full scale down to the drop on vss between the bias cell and the matrix. That is a tenth of the margin to either full-scale limit (234.6 and 275.4 uA).

The first extractions simulated poorly for two more reasons, which the design review records (Where the time goes on the extracted core). ngspice's KLU solver keeps the pivot order of its first factorisation, and on an extracted core it fell back to gmin stepping dozens of times in one sweep of the Gray-order dc testbench of that time. The extraction also showed that the decoder's outputs, which run along the latch row, carry about 130 to 150 fF each, which the minimum inverters could not pull up in time at the cold pfet-slow corners (Logic sizing).

## Static testbenches

The dc and supply testbenches are xschem templates in designs/dac8/cace/templates, in the form CACE 2.13 runs. `tersize build` turns each into a plain deck for signoff, with CACE's placeholders at their typical values and without the model, temperature, supply and seed lines, which signoff supplies. Both feed dac8_core from one supply with 1 uA from vdd into iref, hold clk at vdd so that every latch is transparent, and load each output with 1 kohm and 1 pF to vdd. Each load current is taken through a 0 V source in series with its resistor.

The dc testbench sweeps one code source in a single .dc run, and eight behavioural sources put the bits of a code on d[7:0]. The source moves in steps of half a code over 544 values from 0 to 271.5. Value x belongs to step s = floor(x + 0.25), and step s applies the code of point n = |s - 16|: points 16 down to 1 first, as a warm-up from the cold start, then points 0 to 255, so that every written point is reached by one flip. With bypass on, the points of the first 14 codes after a cold start kept up to 11 nA of error at fs_125C_1v20, and the first flip after a cold start fell into gmin stepping at most corners; both now fall in the warm-up. Point n takes d[7:4] from n in binary and d[3:0] from n XOR (n >> 1), so from one step to the next either one of d[3:0] changes or the thermometer moves by exactly one segment. Bit k of d[3:0] is floor((n + 2^k + 0.5) / 2^(k+1)) mod 2 and bit k of d[7:4] is floor((n + 0.5) / 2^k) mod 2. At the first value of each step two behavioural sources (Bclampp, Bclampn) hold outp and outn through 10 ohm at their nominal levels, vdd - 1 kohm x n x iref and vdd - 1 kohm x (255 - n) x iref, while the code's latch and switch flip; at the second value they carry no current, and only that value is written. With the outputs free, a flip of the cross-coupled latch took Newton hundreds of iterations at some codes, because a half-flipped switch pair pulls the output node that 18 other switches drain into; with an output held, the same flip took 13 (design review, The dc sweep on the extracted core). The second value also absorbs the predictor of the sweep, which starts each point from 2 v(n - 1) - v(n - 2) of every device terminal and so puts a chain that flipped at the last point 1.2 V past the rails. After the sweep the control block takes the second value of each step, reads the applied code back from the bit nodes and writes each point at its code, so the data file is in code order. A code that no point applied is written as -1 and fails the measure. tests/test_bench.py checks on a behavioural stand-in that every written value is one where the clamps carry nothing, and that the held values differ from it.

Where Newton fails at a point, ngspice falls back to gmin stepping, and with bypass on that can settle on a false operating point in which the supply mesh collapses and both outputs sink about a milliampere. Before writing, the control block therefore solves again every point whose two load currents together miss 255 units by more than 20 %, or miss the mean of the points inside those 20 % by more than 0.005 LSB, by an `op` from a cold start with bypass off, and prints how many it solved (`points solved again N` in the run log). The sum of the two load currents is the same at every code to a few nA, so the second test only catches a wrong point. It was added after a run at ss_125C_1v20 read 3.2 uA too much on outn at code 254, tightened from a quarter LSB to 0.05 LSB after the first two points of a run at tt_125C_1v32 read 0.13 and 0.10 uA off (design review, CI phase times, and Settling and latch hold on the extracted core), and to 0.005 LSB after runs at sf_125C_1v08, tt_125C_1v20, fs_125C_1v32 and fs_125C_1v20 kept points 17 to 40 nA off, which moved INL or DNL by up to 0.04 LSB, and a run at ss_125C_1v08 kept points 5 to 10 nA off up to code 27. With bypass off the sum stays within 4 nA of its mean in every run checked (design review, The dc sweep on the extracted core, and The clamped sweep). A point that is still off full scale keeps its value and fails the rows. With the unit's fingers in every segment no point of the 85 dc runs needed it. With the switch fingers of at most 10 um, four points at ff_m40C_1v32 did (the run then gave INL 0.00498 LSB and DNL 0.00112 LSB, where it had read 1219 LSB).

The kit's ngspice init selects the HSPICE compatible mode (ngbehavior=hsa), which the kit's model files need while they are read. In that mode ngspice solves every point of a .dc sweep from a cold start, and from a cold start this core needs gmin stepping, because the cascode drain of each segment is fed by a near-ideal current and set only by the exponential characteristic of its conducting switch. The control block therefore leaves the mode once the deck and its mismatch draw are read. `unset ngbehavior` alone changed nothing in the probes, while sourcing a script after it left the mode, so the deck writes a script file whose only line is `*ng_script` and sources it. The sweep also saves only the two load currents and the bit nodes and uses bypass. A step of one LSB moves a load node by only 1 mV, so the run uses reltol = 1e-5. It runs on KLU with pivrel 0.1, whose iteration costs about a third of Sparse's on the extracted core, and at that reltol five orders of the netlist gave the same figures within 1e-7 LSB on either solver (design review, Netlist order of the benches). A point that Newton has not solved in 100 iterations (itl2) goes straight to gmin stepping, since `option noopiter` leaves out the cold Newton run of up to 500 iterations (itl1) that would otherwise come first: most flips take 13 to 22 iterations, and the points that fall did not converge in 400 or 3,000 either. The first point, which starts cold and needs about 330 iterations, now also reaches its solution through gmin stepping. On the full set of 85 dc runs before the clamps this gave every INL, DNL and full-scale figure of the typical corner and the 40 samples within 2e-6 LSB and 3 nA of the deck with itl2 400 and the cold run (design review, The dc sweep on the extracted core). Newton still falls back to gmin stepping in every run. With the latch of before it did so at some points of the cold corners, where a segment of 8 or 16 units changed sides. With the NAND latch and free outputs it did so up to 93 times a run (3,073 times in a full set), and with the clamps 1 to 11 times a run (225 in a full set), at the first flip after the cold start and at held flips of thermometer segments, which the design review traces to the decoder's gates (The dc sweep on the extracted core, and The clamped sweep).

Under CACE each template includes the cell under test by `.include CACE{DUT_path}` and takes its seed from the sample number, and `tersize build` drops both lines from the decks for signoff, which supplies the cells and the seed itself. The deck writes the code and both load currents to a data file, and tersize.measure computes the figures from it, both as signoff's post script (`.venv/bin/python -m tersize.measure dc`) and in CACE's postprocess script (designs/dac8/cace/scripts). tests/test_bench.py runs the built deck on a behavioural stand-in for the core, checks the order of the codes and the place of every code, checks that a bit stuck at 0 fails the measure, and checks that a point with 1 mA too much is solved again and keeps its value.

| Figure | Definition |
|---|---|
| inl_lsb | largest INL of outp over the 256 codes, in LSB of the endpoint fit |
| dnl_lsb | largest DNL of outp over the 255 steps, in LSB of the endpoint fit |
| full_scale_ua | outp current at code 255 |
| inl_outn_lsb, dnl_outn_lsb | the same of outn, whose transfer falls with the code |
| full_scale_outn_ua | outn current at code 0 |

Own rows hold outn to the limits of outp at every corner (inl_outn, dnl_outn and full_scale_outn), so a segment whose outn switch never conducts cannot pass. They cost no run of their own. The own row dnl_typical is the DNL row at tt_27C_1v20 alone, and the short-MSB fault will be judged on it.

The supply testbench steps a source through 0, 1 and 2 in one .dc run, and a behavioural source turns the steps into the codes 0, 128 and 255. It writes the supply current at each, which holds the block, its bias and both loads, and idd_ua is the largest of the three.

## Settle testbench

The settle testbench steps outp by 128 LSB, from code 0 to 128 and back, and then checks that the latches hold. Like the static ones it is an xschem template in designs/dac8/cace/templates with the same supply, reference and loads, and `tersize build` writes build/dac8/bench/settle.spice from it. One source drives d[7] and another drives d[6:0], because the steps only move the MSB and the hold case inverts every bit at once. Every clk and data edge takes 80 ps.

| Time (ns) | Event |
|---|---|
| 0 | code 0 with clk high, so every latch is transparent at the operating point |
| 1 | clk falls |
| 3 | code 128 |
| 5 | clk rises, step 0 to 128 |
| 10 | clk falls |
| 35.5 | code 0 |
| 37.5 | clk rises, step 128 to 0 |
| 42.5 | clk falls |
| 68 | every d bit inverted (code 255) with clk low |
| 78.5 | end of the run |

Before the transient the control block runs two operating points with clk high, one at code 0 and one at code 128, for which it alters the dc value of the MSB source. They give the final level of each step at the same corner, and the deck writes them beside the waveforms as ioutp_0, ioutn_0, ioutp_128 and ioutn_128. The transient starts from the values of the sources at time 0, which are those of code 0. Its maximum step is 0.1 ns. Halving it changed the settling time at tt_27C_1v20 by 3 ps and made the run a third longer.

tersize.measure (`python -m tersize.measure settle`) checks the sequence first. The codes must run 0, 128, 0, 255, clk must be high at the start, every code change must come while clk is low, exactly two clk edges must rise, and no code may change in the 30 ns after either edge. The LSB is the difference of the two outp levels divided by 128.

| Figure | Definition |
|---|---|
| settling_ns | the worse of the two steps, from the 50 % point of the clk edge to the last entry of the outp load current into +/- 0.5 LSB of its operating-point level, within 30 ns |
| hold_error_lsb | the larger excursion of outp and outn from their code-0 levels in the 10 ns after every d bit is inverted |

A step gives no value when outp leaves the old level by more than 0.5 LSB between the code change and the start of the clk edge, where clk passes 10 % of its swing (a latch that lets the code through), when it has not reached 90 % of its height within its 30 ns, or when it ends outside the band. A step that never happens fails on its height. The window ends where the edge starts because the rising clk kicks the outputs through the latches and switch gates. On the extracted core that kick reached 1.2 to 1.4 LSB before the edge's 50 % point, and it belongs to the step, whose settling time includes it. In each case the measure prints no figure and exits non-zero, so signoff counts the run as failed. tests/test_settle.py holds these cases on hand-made waveforms, and it also runs the built deck on a behavioural stand-in whose latches are ideal switches onto a hold capacitor. The stand-in's step settles in 5.545 ns, against 1 ns x ln(128 / 0.5) = 5.545 ns by hand.

clk falls 5 ns after each rising edge, while outp is still far from its band, because the falling edge kicks both outputs out of the band by itself. At the 45 corners of the extracted core, clk falling at 1 ns with code 0 moved outp by 1.67 to 4.12 LSB (sf_125C_1v32) and outn by 4.18 to 6.09 LSB (ss_m40C_1v08) (`signoff sim signoff/dac8.toml settle` at commit 1e02343). With clk held high past the end of a step, the last entry into the band would follow the falling edge.

The outp level 20 to 30 ns after the 0 to 128 edge lay above the operating point, by 0.12 LSB at tt_27C_1v20 and by up to 0.32 LSB at ff_m40C_1v08 and fs_m40C_1v08 in the runs of the latch of clocked inverters. The slow node that held it was vcas, and through the sources' Cgd the iref line (dac8_bias). With the gate capacitor on vcas it lies 0.015 to 0.066 LSB from the operating point 30 ns after the edge.

### Latch hold row

After the second step clk stays low, and at 68 ns every d bit is inverted, so every latch and every decoder output sees its input change. outp and outn must both stay within 0.5 LSB of their code-0 levels for the next 10 ns, and the own row latch_hold holds hold_error_lsb to 0.5 LSB at every corner. The dc testbench keeps clk high and cannot see a latch that fails to hold, and the two steps only move d[7], so this case is the only check on the latches of d[6:0]. On the stand-in with those latches made transparent, both steps pass and the hold error reads 127 LSB.

### Results on the schematic core

All 45 corners were run at commit d5e4af7 with the settle bench and the latch_hold row added to a copy of signoff/dac8.toml (`signoff sim build/settle.toml settle --schematic -j 2`).

| Corner | 0 to 128 (ns) | 128 to 0 (ns) | hold_error_lsb |
|---|---|---|---|
| tt_27C_1v20 | 9.96 | 10.30 | 0.043 |
| ss_m40C_1v08 | 9.29 | 12.01 | 0.063 |
| sf_m40C_1v08 | 8.27 | 12.06 | 0.059 |
| ff_m40C_1v08 | 9.29 | 10.30 | 0.111 |

The settling time is worst at sf_m40C_1v08 (12.06 ns, 128 to 0) and the hold error at ff_m40C_1v08 (0.111 LSB, on outn). Settling ranges from 9.88 to 12.06 ns over the 45 corners and the hold error from 0.025 to 0.111 LSB. The 45 runs took 196 s on 2 cores. Alone on one core (`-j 1` under taskset), ngspice took 8.6 s at tt_27C_1v20 and 7.7 s at ss_m40C_1v08.

With the switch fingers of at most 10 um (Core cells), the full signoff run of the working tree that made that change gives a worst settling time of 12.65 ns at sf_m40C_1v08 (9.93 ns least) and a worst hold error of 0.106 LSB at ff_m40C_1v08.

### Results on the extracted core

With the latch of clocked inverters and the compound-gate decoder, the full signoff run of commit 2a34d66 (`signoff run signoff/dac8.toml -j 4`) gave a value at 27 of the 45 corners, with settling from 15.32 to 18.55 ns and hold errors up to 0.377 LSB. At 13 corners outp left the code-128 level by 0.50 to 0.67 LSB before the clk edge of the 128 to 0 step, at ff_m40C_1v08, 1v20 and 1v32 the 0 to 128 step ended 0.54 to 0.55 LSB from its level, and at ss_m40C_1v08, sf_m40C_1v08 and tt_m40C_1v08 a step was not done within 30 ns. A probe of the settle deck found three causes.

| Cause | What we changed | What it came to |
|---|---|---|
| vcas, restored only by the 1 uA diode, kept the kick of the rising switch gates, and iref followed it | a 7.3 pF gate capacitor on vcas (dac8_bias) | outp 0.015 to 0.066 LSB from its level 30 ns after the 0 to 128 edge, against 0.44 LSB at fs_m40C_1v32 |
| the fall of d[7] kicked outp through the latch while it held, 0.21 LSB before the clk edge at fs_m40C_1v32 | write gates with the clk nfet next to the output and a 12 um clk pfet, and the latch's dp and dn tracks above a vss shield | outp leaves the code-128 level by at most 0.16 LSB (ff_m40C_1v32) before the clk edge of the 128 to 0 step, and the hold case reads at most 0.311 LSB |
| pull-ups of two to four pfets in series in the decoder and in the latch's write stacks were too weak at -40 C and 1.08 V | NAND gates and inverters only, so every rising node has a single pfet above it | settling 17.97 ns at ss_m40C_1v08 and 17.29 ns at sf_m40C_1v08, where the 128 to 0 step did not happen before |

All 45 corners were run on the code of commit 8801b86 with `signoff sim signoff/dac8.toml settle -j 2 --samples 0 --out build/signoff/settle`, pinned to two cores (6 min 36 s).

| Figure | Worst | Corner | Range over 45 corners |
|---|---|---|---|
| settling_ns | 17.965 | ss_m40C_1v08 | 14.768 (sf_m40C_1v32) to 17.965 |
| hold_error_lsb | 0.311 | sf_m40C_1v08 | 0.184 (ss_125C_1v08) to 0.311 |

The same code gives these static figures on the extracted core (`signoff sim signoff/dac8.toml supply -j 2 --samples 0` at all 45 corners, and `dc` at five).

| Figure | Worst | Corner | Range |
|---|---|---|---|
| idd_ua, 45 corners | 309.73 | ff_125C_1v32 | 258.2 to 309.73 |
| full_scale_ua, 5 corners | 255.49 | fs_m40C_1v32 | 255.24 to 255.49 |
| inl_lsb, 5 corners | 0.0086 | ss_m40C_1v08 | 0.0035 to 0.0086 |
| dnl_lsb, 5 corners | 0.0065 | ss_m40C_1v08 | 0.0010 to 0.0065 |

The dc corners were tt_27C_1v20, ss_m40C_1v08, sf_m40C_1v08, ff_125C_1v32 and fs_m40C_1v32. With the latch of clocked inverters the supply current was about 282 uA at worst. It now reads 258.32 uA at tt_27C_1v20 and rises with temperature at the fast corners (289.65 to 309.73 uA at ff and 125 C), which we put down to the leakage of the wider logic, since the vcas capacitor adds no dc path. We did not break it down by cell.

The cold 1.08 V corners are the slowest because a falling d[7] passes three pfet stages before dn rises: the decoder's input inverter, the latch's input inverter and the pfet of the reset side. With a latch input inverter of 1 and 3 um, and the layout otherwise the same, the 45 corners settled in at most 18.44 ns (ss_m40C_1v08) and 17.82 ns at sf_m40C_1v08. With 2 and 6 um they settle in 17.97 and 17.29 ns. In a build whose decoder split its widest gates into single-finger copies, the 1 and 3 um inverter wrote one latch so late at sf_m40C_1v08 that it was left near its balance point as clk fell, settled 17 ns later, and the step read 22.75 ns. The hold case is a kick of about 0.2 ns as the decoder's outputs and d[3:0] rise, which lifts the off switch gates by 2 to 3 mV (5 to 7 mV in the binary segments) and reaches outp through the switches' Cgd. The shield was in every build of the NAND latch, so its own share of the hold figures was not measured.

The levels 30 ns after the 0 to 128 edge and before the second edge were read from that run's data files by a scratch script, outside tersize.measure.

The extraction then changed in how it places each net's capacitance (Extraction), and the full signoff run of commit 654b3a7 (`signoff run signoff/dac8.toml -j 8`) gives settling from 14.768 to 17.987 ns (ss_m40C_1v08) and hold errors from 0.185 to 0.315 LSB (sf_m40C_1v08) at the 45 corners, so the rows settling and latch_hold left signoff/pending. The clean CI run of commit 2a37a04 on six cores gave the same figures (design review, CI phase times).

With the first build of the NAND decoder and latch, before the vcas capacitor and the shield, 7 of 12 settle runs on KLU stopped at the start of the transient with "Timestep too small". Copies of those decks ran with the Sparse solver, or with KLU once a 1 fF capacitor was added on outp. The settle deck now runs on Sparse, which the study of netlist orders chose for its own reasons (design review, Netlist order of the benches).

## Glitch testbench

The glitch testbench measures the major-carry glitch, the step from code 127 to 128 at outp, in which the four binary segments (15 units) leave outp and the eighth thermometer segment (16 units) arrives. Supply, reference and loads are those of the static testbenches. One source (Vphase) carries the code through three phases, 127, 128 and 129, and the bit sources turn each phase into levels on d[7:0], so a move of Vphase is a code change with edges of 80 ps.

A .dc run of Vphase first gives the operating points of the three codes. The transient then takes two steps 34 ns apart. In each, clk falls at 1 ns, the code moves at 2 ns while every latch holds, and clk rises at 3 ns to apply it. The run starts with clk high at code 127, so every latch is transparent at the operating point, and it ends at 69 ns, 1 ns after the second window. The deck writes outp, clk and the three levels to its data file.

| Window | Code | Moves |
|---|---|---|
| 0 to 34 ns | 127 to 128 | the four binary segments and one thermometer segment |
| 34 to 68 ns | 128 to 129 | the 1-unit segment alone |

The second step is the reference that the measure subtracts. Because only the 1-unit segment moves, it has no major carry, and yet it has the real delay of a latch and a switch and the real time constant of outp with its load, including the parts of the response that are not first order. We chose this over an ideal first-order step fitted to the measured waveform, because a fit places its delay where the measured step seems to be, and a glitch then moves the reference and cancels part of itself. The reference holds the feedthrough of the 1-unit switch, a bump of 0.97 mV at tt_27C_1v20 that every 1-LSB step carries, so the figure is the glitch of the major carry beyond that of an ordinary step. The clock feedthrough, common to both steps, cancels.

tersize.measure (`python -m tersize.measure glitch`) finds the two rising clk edges at half the clk swing and takes T as the time between them. The glitch window runs from 0 to T and the reference window from T to 2T, so the reference lines up with its own clk edge and never with the measured step. The reference is scaled to the height of the measured step, level(128) - level(127), so that DNL does not enter. glitch_area_pvs is the integral of |outp - (level(127) + (level(128) - level(127)) x (reference - level(128)) / (level(129) - level(128)))| over the glitch window, in pV*s, exact for data that is linear between points. Without the subtraction, a clean 1 mV step with a time constant of 1.9 ns would read 1 mV x 1.9 ns = 1.9 pV*s.

The measure gives no value when clk does not rise exactly twice, when the run does not hold both windows, when a step does not fall (outp sinks more current at the higher code), when the reference step is less than half or more than twice the measured one, or when outp is more than 0.05 of a step from its operating point at the start, at the end of the glitch window or at the end of the reference window.

| Corner | glitch_area_pvs | Run time |
|---|---|---|
| tt_27C_1v20 | 6.2482 | 24.7 s |
| ss_m40C_1v08 | 27.970 | 23.3 s |
| ff_125C_1v32 | 4.2149 | 29.2 s |

The figures are from `signoff sim` of the glitch bench on the schematic core at commit 4213d3e, with a copy of signoff/dac8.toml that holds the glitch and zout benches (`--schematic -j 1`, one corner a command, pinned to one core). The run time is the wall time of each command on a machine shared with other work, and two earlier runs of the same deck took 21.6, 19.0 and 18.9 s and 28.5, 22.6 and 20.4 s. All three exceed the stretch limit of 2 pV*s. In a run of the same deck that also wrote the switch gates, dp of the arriving thermometer segment crossed vdd/2 0.26 ns after the clk edge at tt_27C_1v20, and dp of the 8-unit segment 0.24 ns later. No segment left outp early, and yet outp rose 13.4 mV above its level at code 127 0.35 ns after the edge, while the load current fell from 127 to 113.6 uA. The bump is therefore charge that the rising gate of the 80 um switch couples into outp before the falling gates of the lower segments take it back. outp then fell 0.56 mV below its final level. At ss_m40C_1v08 the two gates crossed 0.87 ns apart, and outp rose 12.3 mV and then fell 4.4 mV below its final level. The deck of the tt_27C_1v20 run, run again by ngspice with reltol = 1e-6 or with the time step held to 10 ps, gave 6.24872 and 6.24809 pV*s against 6.24825 pV*s.

Since the switches use fingers of at most 10 um (Core cells), the full signoff run of the working tree that made that change reads 6.352, 31.473 and 4.104 pV*s at the same three corners.

On the extracted core (full signoff run of commit 2a34d66, `signoff run signoff/dac8.toml -j 4`) the glitch reads 17.62 pV*s at tt_27C_1v20, 66.10 at ss_m40C_1v08 and 10.56 at ff_125C_1v32, about three times the schematic's. The wiring of dp and dn adds its own coupling to outp, and the slow pfet pull-ups of the latch of clocked inverters (Results on the extracted core, under Settle testbench) left both switch gates high for longer. With the NAND latch, the vcas capacitor and the latch shield, the full signoff run of commit 654b3a7 reads 13.12 pV*s at tt_27C_1v20, 30.26 at ss_m40C_1v08 and 10.73 at ff_125C_1v32. The slow corner fell to less than half, since both switch gates now rise through a single pfet, and the row still misses its 2 pV*s at all three corners.

tests/test_glitch.py holds the measure to hand integrals (rectangles, triangles and a doublet of both signs), shows that a clean step reads 0 and would read 1.9 pV*s without the subtraction, and shows that a reference 0.5 ns late or early reads 1 mV x 0.5 ns and adds to a glitch instead of cancelling it. It also runs the built deck on a stand-in core whose units follow their bits with one time constant. With equal time constants the major carry is a clean 1-unit step and reads 0, and with the 128-unit bit 20 ps slower it reads 128 mV x 20 ps = 2.56 pV*s.

## Output impedance testbench

The zout testbench gives the output impedance at outp at code 255. Every bit and clk are held at vdd, so every segment steers its current to outp. Vhold holds outp at vdd - 275 mV, the lowest level that the full-scale row allows, and outn keeps its load. Vhold has an AC magnitude of 1, so the impedance at outp is 1 / |i(vhold)|. The deck runs an operating point and an AC run from 1 Hz to 100 Hz, and writes the impedance magnitude and the current that outp sinks at the operating point.

The band stops at 100 Hz because the inner nodes of the cells lower the impedance early. In a first run with the band up to 1 kHz, the impedance at tt_27C_1v20 was 25.35 MOhm at 1 Hz, 25.34 MOhm at 100 Hz and 24.29 MOhm at 1 kHz, 4.2 % lower.

cell_zout_mohm (`python -m tersize.measure zout`) is 255 times the impedance at the lowest frequency, in MOhm, which is the impedance of one unit cell. The measure gives no value when the current at the operating point is more than 10 % from 255 uA, so that a run at another code cannot pass, or when the impedance at the highest frequency is more than 5 % from that at the lowest, which means the band does not reach DC.

| Corner | cell_zout_mohm | Unit droop | 50 mV / (iout x droop) | Ratio | Run time |
|---|---|---|---|---|---|
| tt_27C_1v20 | 6463.6 | 0.00079116 % | 6320.6 MOhm | 1.023 | 3.9 s |
| ss_m40C_1v08 | 3933.4 | 0.0013386 % | 3739.4 MOhm | 1.052 | 3.0 s |
| ff_125C_1v32 | 5963.3 | 0.00093169 % | 5363.8 MOhm | 1.112 | 3.0 s |

The zout figures come from the runs of the glitch table, and the droop and unit current (iout) from `signoff sim signoff/dac8.toml unit --schematic --corner tt_27C_1v20,ss_m40C_1v08,ff_125C_1v32 --samples 0` at the same commit. The droop of the unit testbench is a large-signal figure over 50 mV, and it gives the unit output resistance as 50 mV / (iout x droop), which the AC figure matches within 12 % at the three corners. tests/test_zout.py runs both benches at tt_27C_1v20 and holds the ratio within 20 %. Its other cases hold the measure to hand values, to the band and code checks just inside and past their limits, and run the built deck on a stand-in core whose outp has 20 MOhm beside its current source (255 x 20 MOhm = 5100 MOhm).

With the switch fingers of at most 10 um, the full signoff run of the working tree that made that change reads 6814.1, 4367.5 and 5963.6 MOhm, 1.078, 1.168 and 1.112 times the unit figures above, and tests/test_zout.py still holds.

Since the cascodes are drawn in 8.28 um fingers (Core cells), the core reads 8540.3, 5225.6 and 7342.2 MOhm on its extraction (full signoff run of commit 2a34d66), while the unit testbench keeps its single 2.07 um cascode. The wider fingers fall in another model bin with about 15 % more gm/gds, so the ratio to the unit figure rose to about 1.37 on the schematic and the test of the 20 % window in tests/test_zout.py now fails. It stays in as a listed miss (xfail), because the two benches no longer hold the same cascode. A unit testbench with the segment's cascode finger would restore the comparison. With the NAND latch and the vcas capacitor the core reads 8578.6, 5253.7 and 7371.1 MOhm (full signoff run of commit 654b3a7), within 0.6 % of the figures above, as a static figure should be.

Both templates take the single pvt condition, a corner name. `tersize build` writes build/dac8/corners/NAME.spice for each corner that a parameter of the datasheet runs at, with the .lib line of that section of the kit's combined library, .temp and .param vdd, and the templates include it as CACE{root}/../../build/dac8/corners/CACE{pvt}.spice, where CACE gives CACE{root} as the absolute path of designs/dac8. The decks for signoff drop that line, because signoff supplies models, temperature and supply. CACE 2.13 ran both parameters on the schematic with the same templates and scripts (`cace designs/dac8/cace/dac8.yaml -s schematic -p cell_zout` and `-p glitch_area`, absolute path of the datasheet, `-j 2`), and its summary, written by the postprocess scripts in designs/dac8/cace/scripts, agreed with both tables to its four digits (6.248, 27.970 and 4.215 pV*s, 6.464e9, 3.933e9 and 5.963e9 Ohm). The data of its glitch runs, read by `python -m tersize.measure glitch`, gave 6.248248, 27.970126 and 4.214917 pV*s. `tersize characterize designs/dac8 --parameter cell_zout --jobs 1` gave 3933.41 MOhm as the least of the three corners under either driver.

## Characterization

`tersize characterize designs/dac8` runs parameters of the CACE datasheet and compares each result with the parameter's limits, as CACE does. CACE 2.13 drives the run in the same process. When CACE cannot start, because it cannot be imported, its reader refuses the datasheet or the kit lacks the xschemrc and ngspice set-up that CACE uses, our own batch driver runs the same datasheet instead. The first line of the output names the driver, and for the own driver also the reason (for example `driver: own, because CACE cannot be imported (...)`).

A simulation that fails is an error under either driver, and the run then stops with exit status 2 and never switches to the other driver. Under CACE we also read the ngspice log of every run, because CACE 2.13 reads the data file of a run whose ngspice printed an error after writing it, and passes the parameter.

| Option | Use |
|---|---|
| `--parameter NAME` | a parameter to run, repeatable (default: every parameter) |
| `--condition NAME=VALUE` | holds a condition at one of the parameter's own values, for example `--condition vdd=1.2` |
| `--driver cace` or `own` | only this driver. CACE then fails when it cannot start |
| `--jobs N` | ngspice runs side by side (default: the cores the process may use) |

The exit status is 0 when every gating limit is met, 1 when one is missed and 2 on an error. A bound with `fail: false`, such as those of the stretch rows, is printed as not gating.

The own driver works like CACE 2.13, step by step. It netlists the design from the datasheet's schematic path with xschem, and netlists each template once with the symbol of the cell under test made a primitive, because the cell comes in by `.include CACE{DUT_path}`. jinja2 then fills CACE{name} and CACE[expression] for each condition set, with the text that CACE would write. The condition sets are those that CACE enumerates from the conditions the template names, the parameter's own over the defaults, with the first condition changing fastest. The collate condition (iterations for the mismatch rows) runs within each set. ngspice runs through spicelib in a folder per run, with the kit's spinit, and the data files are collated and handed to the same postprocess scripts in designs/dac8/cace/scripts. Both drivers run every ngspice with one thread (`set num_threads=1` added to the kit's spinit, and OMP_NUM_THREADS=1).

At tt_27C_1v20 both drivers wrote byte-identical data files and printed the same figures, in two runs of each of `tersize characterize designs/dac8 --parameter P --driver D --condition corner=tt --condition temperature=27 --condition vdd=1.2 --jobs 1` pinned to two cores with taskset, at commit 0a9be43. The times are those from writing the deck to writing the data file.

| Parameter | Figure | Own driver | CACE | ngspice, own | ngspice, CACE |
|---|---|---|---|---|---|
| supply_current | idd | 258.014 uA | 258.014 uA | 7.7 s, 7.5 s | 9.3 s, 6.9 s |
| full_scale | full_scale | 254.969 uA | 254.969 uA | 16.7 s, 16.5 s | 16.3 s, 15.8 s |

tests/test_driver.py runs a resistor divider datasheet of its own (tests/cases/driver) under both drivers and holds their tables equal at tt, 27 C and 1.2 V. It also checks that a run which fails under CACE fails the characterization without a switch, that a CACE which cannot be imported or whose reader refuses the datasheet selects the own driver and says so, and that a garbled datasheet fails.
