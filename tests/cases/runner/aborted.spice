Runner test failed analysis
* two sources fight over one node, so the operating point can't be found
v1 in 0 dc 1
v2 in 0 dc 2
r1 in 0 1k
.control
op
echo "golden half = 0.5"
quit
.endc
.end
