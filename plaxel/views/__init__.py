"""Views of the library: Liberty files (liberty.py: read, write, compare; plaxel.characterizer measures the
figures), Verilog models (verilog.py), LEF abstracts (lef.py)."""
