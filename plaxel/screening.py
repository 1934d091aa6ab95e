"""Tolerances of the side-state screening: applied by plaxel.characterizer.screen, stated in the Liberty
comment of each cell of several inputs (plaxel.views.states).

MARGIN (1 %): a state below the worst at every screened point but within 1 % of it at one may overtake it between
the points, so it is kept; a state further below at every point is dropped. On plx_mux4_1's schematic at typ the
classes were 1 of 8 states for a data arc (spread 6e-6) and 4 of 16 for a select arc (within a class at most
7.7e-5 apart, between classes at least 1.7 % apart); each select class was the worst, or within 1 % of it,
somewhere for each output edge, so the 1 % margin kept every class (its representative), as any greater margin
would (whether a smaller one would keep them all, these figures do not tell). The written tables of A0, S0 and
S0B at typ against the full tables of every state (all 90 points; the decks as they were before the window and
step changes of plaxel.characterizer.multi_decks): light loads within 0.004 ps, heavy loads within 0.45 ps and
0.28 % (the heavy decks' coarser step at slow slews; the states chosen gave the worst everywhere).

TOL_REL, TOL_ABS_S: the same state and point in a screening deck and in a table deck (decks of other instances)
lay within 0.11 ps (0.41 % of a 26 ps transition) on plx_mux4_1's schematic at slow, within 0.02 ps elsewhere.
"""

MARGIN = 0.01            # a state within 1 % of the worst at a screened point is kept
TOL_REL = 0.003          # the decks' precision: a candidate's full-table value against the screening's worst
TOL_ABS_S = 0.5e-12      # (the greater of 0.3 % and 0.5 ps; transitions and delays alike)
SAME_REL = 5e-4          # two states whose figures agree within 0.05 % or 0.01 ps at every screened point are
SAME_ABS_S = 0.01e-12    # one class, simulated in full once (its first state)
