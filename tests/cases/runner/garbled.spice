Runner test garbled figure
* the figure line has a word where a number belongs
v1 in 0 dc 1
r1 in 0 1k
.control
op
echo "golden half = fast"
quit
.endc
.end
