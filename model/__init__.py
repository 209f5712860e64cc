"""Verilog-A model fit."""
