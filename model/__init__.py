"""Verilog-A pixel of the row, its parameters from block runs, and the records made with it."""
