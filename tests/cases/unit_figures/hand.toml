# Test configuration: operating-point parameters of one unit cell for the hand calculations
# of tests/test_unit_figures.py. Not a sign-off configuration.
kind = "analog"
kit = "sky130"
name = "unit_hand"
[[corner]]
name = "tt_27C_1v20"
process = "tt"
vdd = 1.2
temp = 27
[[corner]]
name = "ss_m40C_1v08"
process = "ss"
vdd = 1.08
temp = -40
[[corner]]
name = "ff_125C_1v32"
process = "ff"
vdd = 1.32
temp = 125
[library]
cells = ["dac8_unit", "dac8_bias"]
layout = ""
schematic = "build/dac8/netlist/{cell}.spice"
[[bench]]
name = "hand"
deck = "tests/cases/unit_figures/hand.spice"
[[spec]]
name = "hand_id"
figure = "hand.id_ua"
min = 0
