"""Sign-off runners: the kit's DRC and LVS, parasitic extraction, simulation and the kit-cell XOR."""
