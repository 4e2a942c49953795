# A datasheet cut off inside a flow mapping
name: dac8_core
PDK: sky130A
parameters:
  inl: {spec: {inl: {maximum: {value: 0.5
