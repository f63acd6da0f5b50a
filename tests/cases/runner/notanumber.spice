Runner test nan figure
* the figure reads nan, as a failed measure prints it
v1 in 0 dc 1
r1 in 0 1k
.control
op
echo "golden half = nan"
quit
.endc
.end
