# Tiler constants used by the ring and tap check tests
set strap_pitch 4
