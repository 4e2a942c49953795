# tersize settings with a table header that never closes

[dac
bits = 8
thermometer_bits = 4
