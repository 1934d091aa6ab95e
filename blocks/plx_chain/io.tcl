# Inputs on the left edge, outputs (the chains', the constants' and the configuration bit's) on the right
# edge (Metal3, horizontal).
set_io_pin_constraint -pin_names {a0 a1 a2 a3 d we} -region left:*
set_io_pin_constraint -pin_names {y0 y1 y2 y3 k0 k1 k2 k3 q qb} -region right:*
