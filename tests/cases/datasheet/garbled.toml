# A limits file cut off inside a table array
kind = "analog"
[[corner]]
name = "tt_27C_1v20
process = "tt"
