# Test configuration: the unit and zout benches at the typical corner, for the comparison of the
# unit cell's impedance with its droop in tests/test_zout.py. Not a sign-off configuration.
kind = "analog"
kit = "sky130"
name = "zout_hand"

[[corner]]
name = "tt_27C_1v20"
process = "tt"
vdd = 1.2
temp = 27

[library]
cells = ["dac8_unit", "dac8_bias"]
layout = ""
schematic = "build/dac8/netlist/{cell}.spice"

[[cell]]
name = "dac8_core"

[[cell]]
name = "dac8_array"

[[cell]]
name = "dac8_decoder"

[[cell]]
name = "dac8_latch"

[[cell]]
name = "dac8_switch1"

[[cell]]
name = "dac8_switch2"

[[cell]]
name = "dac8_switch4"

[[cell]]
name = "dac8_switch8"

[[cell]]
name = "dac8_switch16"

[[bench]]
name = "unit"
deck = "build/dac8/bench/unit.spice"

[[bench]]
name = "zout"
deck = "build/dac8/bench/zout.spice"
cell = "dac8_core"
post = ".venv/bin/python -m tersize.measure zout"

[[spec]]
name = "unit_droop"
figure = "unit.droop_pct"
max = 0.15
unit = "%"
cell = "dac8_unit"

[[spec]]
name = "cell_zout"
figure = "zout.cell_zout_mohm"
min = 1000
unit = "MOhm"
cell = "dac8_core"
