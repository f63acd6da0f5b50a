Runner test figure without equals sign
v1 in 0 dc 1
r1 in 0 1k
.control
op
echo "golden half 0.5"
quit
.endc
.end
