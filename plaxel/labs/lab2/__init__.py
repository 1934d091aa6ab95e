"""Lab 2: the configuration bit plx_cfgbit on the Plaxel template (README.md is the handout)."""
