"""Lab 3: the transmission-gate routing switch plx_tgsw driven by a configuration bit (README.md is the handout)."""
