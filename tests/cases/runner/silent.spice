Runner test silent deck
* runs but prints no figure
v1 in 0 dc 1
r1 in 0 1k
.control
op
quit
.endc
.end
