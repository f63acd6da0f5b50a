Runner test broken netlist
* r1 names a model that does not exist
v1 in 0 dc 1
x1 in 0 nokit_resistor
.control
op
echo "golden half = 1"
quit
.endc
.end
