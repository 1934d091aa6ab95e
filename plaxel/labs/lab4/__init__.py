"""Lab 4: the 2:1 and 4:1 routing multiplexers plx_mux2_1 and plx_mux4_1 (README.md is the handout)."""
