# Edits to a copy of designs/dac8/cace/dac8.yaml. Each one must be reported by compare,
# with a line that contains expect. set writes a value, drop removes a key, rename moves one.

# just past each limit
- case: inl_max_past
  at: [parameters, inl, spec, inl, maximum, value]
  set: 0.5001
  expect: "inl: max is 0.5001 in the datasheet and 0.5 in the limits file"
- case: inl_max_tightened
  at: [parameters, inl, spec, inl, maximum, value]
  set: 0.4999
  expect: "inl: max is 0.4999"
- case: dnl_max_past
  at: [parameters, dnl, spec, dnl, maximum, value]
  set: 0.5001
  expect: "dnl: max is 0.5001"
- case: inl_corners_max_past
  at: [parameters, inl_corners, spec, inl, maximum, value]
  set: 0.5001
  expect: "inl_corners: max is 0.5001"
- case: dnl_corners_max_past
  at: [parameters, dnl_corners, spec, dnl, maximum, value]
  set: 0.5001
  expect: "dnl_corners: max is 0.5001"
- case: full_scale_min_past
  at: [parameters, full_scale, spec, full_scale, minimum, value]
  set: 234.5999
  expect: "full_scale: min is 234.5999 in the datasheet and 234.6 in the limits file"
- case: full_scale_max_past
  at: [parameters, full_scale, spec, full_scale, maximum, value]
  set: 275.4001
  expect: "full_scale: max is 275.4001 in the datasheet"
- case: settling_max_past
  at: [parameters, settling, spec, settling, maximum, value]
  set: 20.0001
  expect: "settling: max is 20.0001"
- case: supply_current_max_past
  at: [parameters, supply_current, spec, idd, maximum, value]
  set: 400.0001
  expect: "supply_current: max is 400.0001"
- case: glitch_area_max_past
  at: [parameters, glitch_area, spec, glitch_area, maximum, value]
  set: 2.0001
  expect: "glitch_area: max is 2.0001"
- case: cell_zout_min_past
  at: [parameters, cell_zout, spec, zout, minimum, value]
  set: 999.9999
  expect: "cell_zout: min is 999.9999 in the datasheet"
- case: core_area_max_past
  at: [parameters, core_area, spec, area, maximum, value]
  set: 20000.0001
  expect: "core_area: max is 20000.0001 in the datasheet"

# sense of a limit
- case: inl_max_written_as_min
  at: [parameters, inl, spec, inl, maximum]
  rename: minimum
  expect: "inl: min is 0.5 in the datasheet and none in the limits file"
- case: full_scale_typical_added
  at: [parameters, full_scale, spec, full_scale, typical]
  set: {value: 255}
  expect: "full_scale: typ is 255 in the datasheet and none in the limits file"
- case: full_scale_min_dropped
  at: [parameters, full_scale, spec, full_scale, minimum]
  drop: true
  expect: "full_scale: min is none in the datasheet and 234.6 in the limits file"

# units
- case: full_scale_unit_milli
  at: [parameters, full_scale, spec, full_scale, unit]
  set: mA
  expect: "full_scale: unit is mA in the datasheet and uA in the limits file"
- case: core_area_unit_dropped
  at: [parameters, core_area, spec, area, unit]
  drop: true
  expect: "core_area: unit is none in the datasheet and um2 in the limits file"

# stretch rows
- case: glitch_area_gates
  at: [parameters, glitch_area, spec, glitch_area, maximum, fail]
  drop: true
  expect: "glitch_area: a stretch row in the limits file gates in the datasheet"
- case: inl_does_not_gate
  at: [parameters, inl, spec, inl, maximum, fail]
  set: false
  expect: "inl: a binding row in the limits file is set to fail: false"

# corners
- case: settling_process_removed
  at: [parameters, settling, conditions, corner, enumerate]
  set: [tt, ss, ff, sf]
  expect: "settling: corner fs_m40C_1v08 of the limits file is missing from the datasheet"
- case: glitch_area_corner_removed
  at: [parameters, glitch_area, conditions, pvt, enumerate]
  set: [tt_27C_1v20, ss_m40C_1v08]
  expect: "glitch_area: corner ff_125C_1v32 of the limits file is missing"
- case: glitch_area_corner_added
  at: [parameters, glitch_area, conditions, pvt, enumerate]
  set: [tt_27C_1v20, ss_m40C_1v08, ff_125C_1v32, sf_27C_1v20]
  expect: "glitch_area: corner sf_27C_1v20 of the datasheet is not in the limits file"
- case: supply_current_temperature_added
  at: [parameters, supply_current, conditions, temperature, enumerate]
  set: [27, -40, 125, 85]
  expect: "supply_current: corner tt_85C_1v20 of the datasheet is not in the limits file"
- case: typical_supply_moved
  at: [default_conditions, vdd, typical]
  set: 1.08
  expect: "typical corner is tt_27C_1v08 in the datasheet and tt_27C_1v20 in the limits file"
- case: typical_pvt_moved
  at: [default_conditions, pvt, typical]
  set: ss_m40C_1v08
  expect: "typical pvt is ss_m40C_1v08"

# mismatch samples
- case: inl_one_sample_short
  at: [parameters, inl, conditions, iterations, maximum]
  set: 39
  expect: "inl: 39 mismatch samples in the datasheet and 40 in the limits file"
- case: dnl_without_mismatch_models
  at: [parameters, dnl, conditions, corner, enumerate]
  set: [tt]
  expect: "dnl: the datasheet does not select the mismatch models"

# parameters, benches and results
- case: core_area_removed
  at: [parameters, core_area]
  drop: true
  expect: "core_area: row of the limits file has no parameter in the datasheet"
- case: parameter_added
  at: [parameters, offset]
  set:
    spec: {offset: {unit: uA, maximum: {value: 1}}}
    tool: {ngspice: {template: dc.sch, variables: [offset]}}
  expect: "offset: parameter of the datasheet has no row in the limits file"
- case: settling_on_dc_bench
  at: [parameters, settling, tool, ngspice, template]
  set: dc.sch
  expect: "settling: the figure settle.settling_ns comes from bench settle, and the template is dc.sch"
- case: supply_current_result_not_written
  at: [parameters, supply_current, tool, ngspice, script_variables]
  set: [isupply]
  expect: "supply_current: the spec reads idd, which is not among the results"
- case: core_area_simulated
  at: [parameters, core_area, tool]
  set: {ngspice: {template: dc.sch, variables: [area]}}
  expect: "core_area: the figure dac8_core.area_um2 is a layout figure, and the parameter runs ngspice"
- case: wrong_kit
  at: [PDK]
  set: nokit
  expect: "PDK nokit is not of the kit sky130"
