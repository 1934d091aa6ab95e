# Routing tracks of the Plaxel template: Metal1 horizontal at y = 0.42 * k (the cell's 8 tracks),
# Metal2 vertical at x = 0.48 * j (offset 0: pins sit on interior site boundaries), and the
# same grid above. Rows start on this grid (block cores are placed at multiples of 0.48 and 0.42).
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
