# CACE datasheet of dac8_core
name: dac8_core
description: >-
  8-bit segmented current-steering DAC on a 1.2 V supply. The four MSBs select
  15 thermometer segments of 16 units and the four LSBs binary segments of 8, 4,
  2 and 1 units, each unit 1 uA, and every segment steers its current to outp or
  outn. Latches between the decoder and the switches apply a new code on the
  rising edge of clk.
PDK: sky130A
cace_format: 5.2

# CACE warns when this section is absent
authorship: {}

# The root is designs/dac8, and every view comes from tersize build
paths:
  root: ..
  schematic: ../../build/dac8/xschem
  magic: ../../build/dac8/layout
  layout: ../../build/dac8/layout
  netlist: ../../build/dac8/cace/netlist
  templates: cace/templates
  scripts: cace/scripts
  runs: ../../build/dac8/cace/runs

pins:
  vdd:
    description: Supply, 1.2 V nominal
    type: power
    direction: inout
    Vmin: 1.08
    Vmax: 1.32
  vss:
    description: Ground
    type: ground
    direction: inout
  d[7:0]:
    description: Input code, d[7] is the MSB
    type: digital
    direction: input
    Vmin: vss
    Vmax: vdd
  clk:
    description: Latch enable, the latches are transparent while clk is high
    type: digital
    direction: input
    Vmin: vss
    Vmax: vdd
  iref:
    description: Reference input, 1 uA flows into the block
    type: signal
    direction: input
  outp:
    description: Sinks code x 1 uA
    type: signal
    direction: output
  outn:
    description: Sinks (255 - code) x 1 uA
    type: signal
    direction: output

default_conditions:
  corner:
    display: Corner
    description: Process corner of the transistor models
    typical: tt
  temperature:
    display: Temperature
    description: Ambient temperature
    unit: °C
    typical: 27
  vdd:
    display: Supply
    description: Supply voltage
    unit: V
    typical: 1.2
  pvt:
    display: Corner name
    description: >-
      Process, temperature and supply in one, by the specification's corner
      name. A template that uses it reads all three from the corner file of
      that name that tersize writes into build/dac8/corners.
    typical: tt_27C_1v20
  iterations:
    display: Sample
    description: Mismatch sample, and the seed of its run
    typical: 1
  # The templates write the prefix after the placeholder (CACE{iref}u). CACE scales a
  # condition that has a prefixed unit before it substitutes it, so these three have none.
  iref:
    display: Reference (uA)
    description: Ideal current source from vdd into iref, in uA
    typical: 1
  rload:
    display: Load resistance (kOhm)
    description: Resistor from each output to vdd, in kOhm
    typical: 1
  cload:
    display: Load capacitance (pF)
    description: Capacitor from each output to vdd, in pF
    typical: 1

# CACE scales a limit by its unit, so a testbench writes A, s and Ohm for the
# rows in uA, ns and MOhm, and magic_area gives m². LSB and pV*s are compared
# as written.
parameters:
  inl:
    display: INL with mismatch
    description: >-
      Largest |INL| over all 256 codes, endpoint fit, in each of 40 mismatch
      samples at the typical corner. Sample N runs on seed N, so the seeds are
      those of signoff (1 to 40).
    spec:
      inl:
        display: INL
        unit: LSB
        maximum:
          value: 0.5
    tool:
      ngspice:
        template: dc.sch
        collate: iterations
        variables: [null, code, ioutp, ioutn]
        script: dc.py
        script_variables: [inl, dnl, full_scale]
    # tt_mm is the section of the kit's library that holds the mismatch models
    conditions: &samples
      corner:
        enumerate: [tt_mm]
      iterations:
        minimum: 1
        maximum: 40
        step: linear

  dnl:
    display: DNL with mismatch
    description: >-
      Largest |DNL| over the 255 code steps, in LSB of the endpoint fit, in
      each of 40 mismatch samples at the typical corner (seeds 1 to 40).
    spec:
      dnl:
        display: DNL
        unit: LSB
        maximum:
          value: 0.5
    tool:
      ngspice:
        template: dc.sch
        collate: iterations
        variables: [null, code, ioutp, ioutn]
        script: dc.py
        script_variables: [inl, dnl, full_scale]
    conditions: *samples

  inl_corners:
    display: INL over corners
    description: >-
      Largest |INL| over all 256 codes without mismatch, at each of the 45
      corners.
    spec:
      inl:
        display: INL
        unit: LSB
        maximum:
          value: 0.5
    tool:
      ngspice:
        template: dc.sch
        variables: [null, code, ioutp, ioutn]
        script: dc.py
        script_variables: [inl, dnl, full_scale]
    conditions: &every_corner
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        enumerate: [27, -40, 125]
      vdd:
        enumerate: [1.2, 1.08, 1.32]

  dnl_corners:
    display: DNL over corners
    description: >-
      Largest |DNL| over the 255 code steps without mismatch, at each of the
      45 corners.
    spec:
      dnl:
        display: DNL
        unit: LSB
        maximum:
          value: 0.5
    tool:
      ngspice:
        template: dc.sch
        variables: [null, code, ioutp, ioutn]
        script: dc.py
        script_variables: [inl, dnl, full_scale]
    conditions: *every_corner

  full_scale:
    display: Full scale
    description: >-
      Current into outp at code 255 with 1 uA into iref, which is 255 uA
      within 8 %, at each of the 45 corners.
    spec:
      full_scale:
        display: Full-scale current
        unit: uA
        minimum:
          value: 234.6
        maximum:
          value: 275.4
    tool:
      ngspice:
        template: dc.sch
        variables: [null, code, ioutp, ioutn]
        script: dc.py
        script_variables: [inl, dnl, full_scale]
    conditions: *every_corner

  settling:
    display: Settling time
    description: >-
      Worse of the 0 to 128 and 128 to 0 steps, from the 50 % point of the clk
      edge to the last entry into 0.5 LSB of the level that an operating point
      at the same corner and code gives, at each of the 45 corners. d changes
      at least 2 ns before the rising clk edge and stays until clk falls, clk
      falls 5 ns after it rises, and every edge takes 80 ps. The falling clk
      edge kicks both outputs out of the band, so with clk held high past the
      end of the step the last entry into the band follows the falling edge.
    spec:
      settling:
        display: Settling time
        unit: ns
        maximum:
          value: 20
    tool:
      ngspice:
        template: settle.sch
        variables: [time, clk, code, ioutp, ioutn, ioutp_0, ioutn_0, ioutp_128, ioutn_128]
        script: settle.py
        script_variables: [settling]
    conditions: *every_corner

  supply_current:
    display: Supply current
    description: >-
      Static current from vdd into the block and both loads, the largest of
      codes 0, 128 and 255, at each of the 45 corners.
    spec:
      idd:
        display: Supply current
        unit: uA
        maximum:
          value: 400
    tool:
      ngspice:
        template: supply.sch
        variables: [null, code, isupply]
        script: supply.py
        script_variables: [idd]
    conditions: *every_corner

  # Stretch rows are reported and gate nothing, so their limits do not fail.
  # They run at three corners that no product of conditions gives, hence the
  # single pvt condition.
  glitch_area:
    display: Glitch area
    description: >-
      Stretch row. Area of the major-carry glitch at outp for the step from
      127 to 128, at the typical corner and the two process extremes.
    spec:
      glitch_area:
        display: Glitch area
        unit: pV*s
        maximum:
          value: 2
          fail: false
    tool:
      ngspice:
        template: glitch.sch
        variables: [time, outp, clk, level_127, level_128, level_129]
        script: glitch.py
        script_variables: [glitch_area]
    conditions:
      pvt:
        enumerate: [tt_27C_1v20, ss_m40C_1v08, ff_125C_1v32]

  cell_zout:
    display: Cell output impedance
    description: >-
      Stretch row. Output impedance at outp at code 255 and DC, times 255, so
      that of one unit cell, at the typical corner and the two process
      extremes.
    spec:
      zout:
        display: Unit-cell output impedance
        unit: MOhm
        minimum:
          value: 1000
          fail: false
    tool:
      ngspice:
        template: zout.sch
        variables: [frequency, zmag, iout]
        script: zout.py
        script_variables: [zout]
    conditions:
      pvt:
        enumerate: [tt_27C_1v20, ss_m40C_1v08, ff_125C_1v32]

  core_area:
    display: Core area
    description: Stretch row. Area of the bounding box of the dac8_core layout.
    spec:
      area:
        display: Area
        unit: um²
        maximum:
          value: 20000
          fail: false
    tool: magic_area
