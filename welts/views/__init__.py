"""View writers: LEF (lef), Verilog with specify (verilog), datasheets (datasheet)."""
