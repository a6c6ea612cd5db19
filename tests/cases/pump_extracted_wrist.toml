# Test input for tests/test_size_pump.py: a record of wrist's pump after extraction, written for the tests
# with unequal ratios (0.97 at tt, 0.92 at ss_1v62_85), so that the slow corner binds at 24 units.
units_measured = 15
units_chosen = 24

[ratio]
tt = 0.97
ss_1v62_85 = 0.92

[vexe_v]
tt = 4.460625
ss_1v62_85 = 3.731306
