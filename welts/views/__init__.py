"""View writers: LEF now; Verilog and datasheets follow the characteriser."""
