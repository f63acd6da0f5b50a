Runner test seeded draw
* a resistor drawn from a Gaussian at parse time
.param rdraw = {agauss(1000, 100, 1)}
v1 in 0 dc 1
r1 in 0 {rdraw}
.control
op
let current = -i(v1)
echo "golden current = $&current"
quit
.endc
.end
