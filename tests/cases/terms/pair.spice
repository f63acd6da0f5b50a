Hold-side input device alone at the budget deck's edge
* ------------------------------------------------------------------
* pair.spice -- hold-side device at half and whole tail current
* ------------------------------------------------------------------

@HEADER@
.temp @TEMP@

vgate    gate    0  @GATE@
vdrain   drain   0  @DRAIN@
itail    source  0  @HALF@
@PAIR@

.control
set numdgt=10

* Both sides balanced, before the edge
op
let value = v(source)
echo golden source_half = $&value
let value = @QG@
echo golden charge_half = $&value
let value = @CGSO@
echo golden overlap_half = $&value
destroy all

* Whole tail on the hold side, after the edge
alter itail dc = @WHOLE@
op
let value = v(source)
echo golden source_whole = $&value
let value = @QG@
echo golden charge_whole = $&value
let value = @CGSO@
echo golden overlap_whole = $&value
quit
.endc
.end
