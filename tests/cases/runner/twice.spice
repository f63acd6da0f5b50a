Runner test figure printed twice
v1 in 0 dc 1
r1 in 0 1k
.control
op
echo "golden half = 0.5"
echo "golden half = 0.6"
quit
.endc
.end
