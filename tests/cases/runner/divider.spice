Runner test divider
* two resistors and a swept source, no PDK
v1 in 0 dc 1
r1 in mid 1k
r2 mid 0 3k
.control
dc v1 0 2 1
let half = v(mid)[1]
echo "golden half = $&half"
let sweep = v(mid)
echo "golden sweep = $&sweep"
quit
.endc
.end
