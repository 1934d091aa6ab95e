"""Views of the library: Liberty timing (liberty.py), Verilog models (verilog.py), LEF abstracts (lef.py)."""
