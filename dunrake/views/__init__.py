"""Views of a signed-off block: LEF (now); symbol, Verilog-A model and datasheet come later."""
