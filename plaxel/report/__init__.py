"""The sign-off report, reports/signoff.md, written by `make`: python -m plaxel.report (see __main__).

ratios: areas and delays read from the Liberty files, ratios to the kit's nearest cell, the area target;
runs: the kit's DRC and LVS of every cell and composition of plaxel.library, with progress lines;
picture: a PNG of the abutment array; render and block_section: the report's text.
"""
