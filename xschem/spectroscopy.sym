v {xschem version=3.4.5 file_version=1.2
* Generated from the ports of xschem/channel.sch by bin/golden size or views (make sizes). Do not edit.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -80 120 80 {fill=false}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -162.5 -42.5 -157.5 -37.5 {name=in dir=in}
B 5 157.5 -2.5 162.5 2.5 {name=out dir=out}
B 5 -162.5 -2.5 -157.5 2.5 {name=rst dir=in}
B 5 -162.5 37.5 -157.5 42.5 {name=ibias dir=in}
L 4 0 -120 0 -80 {}
T {vdd} -10 -76 0 0 0.2 0.2 {}
L 4 0 80 0 120 {}
T {vss} -10 64 0 0 0.2 0.2 {}
L 4 -160 -40 -120 -40 {}
T {in} -115 -46 0 0 0.2 0.2 {}
L 4 120 0 160 0 {}
T {out} 115 -6 0 1 0.2 0.2 {}
L 4 -160 0 -120 0 {}
T {rst} -115 -6 0 0 0.2 0.2 {}
L 4 -160 40 -120 40 {}
T {ibias} -115 34 0 0 0.2 0.2 {}
T {@symname} -110 -110 0 0 0.3 0.3 {}
T {@name} 90 -105 0 0 0.2 0.2 {}
