# ML1 with one unit more than ML2, in the sizes file
set change {ML1 m add 1}
