# MPB4 at half width, in the drawn sizes
set change {MPB4 w scale 0.5}
