# Tap cells: plx_tap ties NWell and substrate; all other cells are tapless.
# SG13G2 Layout Rules, 7.2 Latch-up (LU.a, LU.b): no P+ or N+ Activ farther than 20 um from a tie.
# tapcell puts a tap every 2 x distance along a row (rows alternate by distance), so a 10 um
# distance leaves every Activ within about 10 um of a tie in its own row: half the 20 um limit.
cut_rows
tapcell -tapcell_master plx_tap -distance 10 -tap_prefix TAP_
