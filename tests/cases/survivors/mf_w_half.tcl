# MF at half width, in the drawn sizes
set change {MF w scale 0.5}
