Mismatch deck with a placeholder that has no value
* ------------------------------------------------------------------
* unfilled.spice -- deck with an unknown placeholder
* ------------------------------------------------------------------

.lib "@library@" tt_mm
.param width = @width@  length = @length@  current = @current@
.param spare = @spare@

i1 0 a dc {current}
r1 a 0 1k

.control
op
echo golden diff = $&v(a)
quit
.endc

.end
