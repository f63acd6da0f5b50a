# MPB3 at half width, in the drawn sizes
set change {MPB3 w scale 0.5}
