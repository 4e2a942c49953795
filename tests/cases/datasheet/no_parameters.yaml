# A datasheet without its parameters section
name: dac8_core
description: Pins and conditions only
PDK: sky130A
cace_format: 5.2
paths:
  root: ..
pins:
  vdd:
    type: power
    direction: inout
default_conditions:
  vdd:
    typical: 1.2
