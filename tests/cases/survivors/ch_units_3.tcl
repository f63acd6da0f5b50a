# CH drawn with three of its four units (1.5 pF), in the sizes file
set change {CH m set 3}
