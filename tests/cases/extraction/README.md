Netlists in the form that Magic's ext2spice writes, for tests/test_extraction.py. resist.spice
holds the resistor networks (MERGE stands for the value of R0, which the tests set), plain.spice
the same devices with each net's capacitance.
