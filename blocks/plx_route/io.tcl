# Inputs on the left edge (data, then configuration), outputs (the data outputs and the constants) on the
# right edge (Metal3, horizontal).
set_io_pin_constraint -pin_names {a0 a1 a2 a3 b0 b1 e0 e1 c0 c1 c2 c3 we} -region left:*
set_io_pin_constraint -pin_names {y0 y1 y2 k0 k1} -region right:*
