# RH at half its sized length, in the sizes file
set change {RH l scale 0.5}
