"""Views of a block, built by `dunrake views`: the xschem symbol (symbol.py), the LEF (lef.py, run by
`dunrake layout`), the Verilog-A models checked against the extracted transistors (ota_model.py,
pump_model.py, models.py; openvaf through osdi.py), and the datasheet written after sign-off
(datasheet.py, sheets.py)."""
