"""Views of a block, built by `dunrake views`: the xschem symbol (symbol.py), the LEF (lef.py, run by
`dunrake layout`), the Verilog-A models checked against the extracted transistors (ota_model.py,
pump_model.py, each with its block's model step; openvaf through osdi.py, the runs through runs.py),
and the datasheet written after sign-off (datasheet.py, sheets.py, and each block's sections in
ota_sheet.py and pump_sheet.py)."""
