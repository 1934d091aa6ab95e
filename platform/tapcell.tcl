# Tap cells: plx_tap ties NWell and substrate; every other cell is tapless.
# SG13G2 Layout Rules, 7.2 Latch-up (LU.a, LU.b): no P+ or N+ Activ farther than 20 um from a tie.
# tapcell places the taps of a row 2 x distance apart, the first one distance or 2 x distance
# from the row's start in alternate rows. With distance 8 um (7.68 um after snapping to sites),
# no cell edge in a row lies farther than 2 x 7.68 + 0.96 = 16.32 um from a tap of that row.
cut_rows
tapcell -tapcell_master plx_tap -distance 8 -tap_prefix TAP_
