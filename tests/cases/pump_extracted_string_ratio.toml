# Test input for tests/test_size_pump.py: a record of the pump after extraction with the typical
# corner's ratio a quoted number, which is not a number.
units_measured = 15
units_chosen = 15

[ratio]
tt = "0.97"
ss_1v62_85 = 0.92

[vexe_v]
tt = 4.460625
ss_1v62_85 = 3.731306
