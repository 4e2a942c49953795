# A small CACE datasheet for the driver tests: a resistor divider with a
# temperature coefficient and a seeded spread, which runs in well under a second
name: divider
description: Resistor divider, 2 kOhm over 1 kOhm, with 2 m/K on the upper resistor
PDK: sky130A
cace_format: 5.2
authorship: {}

paths:
  root: ..
  schematic: xschem
  netlist: build/netlist
  templates: cace/templates
  scripts: cace/scripts
  runs: build/runs

pins:
  vdd:
    description: Supply
    type: power
    direction: inout
  vss:
    description: Ground
    type: ground
    direction: inout
  out:
    description: Divided supply
    type: signal
    direction: output

default_conditions:
  corner:
    display: Corner
    typical: tt
  temperature:
    display: Temperature
    unit: °C
    typical: 27
  vdd:
    display: Supply
    unit: V
    typical: 1.2
  iterations:
    display: Sample
    typical: 1

parameters:
  ratio:
    display: Divider ratio
    spec:
      mean_ratio:
        display: Mean ratio over the samples
        minimum:
          value: 0.3
        maximum:
          value: 0.36
    tool:
      ngspice:
        template: ratio.sch
        collate: iterations
        variables: [null, ratio, half]
        script: ratio.py
        script_variables: [mean_ratio]
    conditions: &conditions
      corner:
        enumerate: [tt, ss]
      temperature:
        enumerate: [27, 125]
      vdd:
        enumerate: [1.2, 1.08]
      iterations:
        minimum: 1
        maximum: 2
        step: linear

  half:
    display: Half supply
    spec:
      half:
        display: Half of the supply
        unit: mV
        maximum:
          value: 600
    tool:
      ngspice:
        template: ratio.sch
        variables: [null, ratio, half]
    conditions:
      vdd:
        enumerate: [1.2, 1.08]

  broken:
    display: Ratio, with an error after the data file
    spec:
      ratio:
        display: Ratio
        maximum:
          value: 1
    tool:
      ngspice:
        template: broken.sch
        variables: [null, ratio, half]

  nomodel:
    display: Ratio, with a missing model file
    spec:
      ratio:
        display: Ratio
        maximum:
          value: 1
    tool:
      ngspice:
        template: nomodel.sch
        variables: [null, ratio, half]
