# Measure cases

wrdata_sample.data and supply_sample.data are written by ngspice from dc_sample.spice and supply_sample.spice beside them, and tests/test_measure.py::test_case_decks_write_their_data runs both decks again and compares. Their first line must stay the vector names that wrdata writes, so the generator is named here. Every other file in this folder is written by hand.
