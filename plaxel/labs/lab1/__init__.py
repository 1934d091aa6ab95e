"""Lab 1: inverter, buffer, tie, tap and fill on the Plaxel template (README.md is the handout)."""
