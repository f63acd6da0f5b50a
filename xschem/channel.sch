v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PDH channel} 40 -720 0 0 0.6 0.6 {}
T {bin/golden size fills W, L, units and the pull-up's strip count from build/NAME/sizes.tcl into build/NAME/NAME.sch.} 40 -670 0 0 0.3 0.3 {}
T {Each unit of mult is a parallel device; RP is a chain of equal res_high_po strips from vdd to gate.} 40 -640 0 0 0.3 0.3 {}
T {Bias} 80 -530 0 0 0.4 0.4 {}
T {Folded-cascode OTA} 860 -530 0 0 0.4 0.4 {}
T {Mirror M1 : MG = lambda, pull-up RP} 1580 -530 0 0 0.4 0.4 {}
T {Hold, reset and follower} 2120 80 0 0 0.4 0.4 {}
C {iopin.sym} 60 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} 60 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} 1380 -150 0 1 {name=p3 lab=in}
C {opin.sym} 2560 -85 0 0 {name=p4 lab=out}
C {ipin.sym} 2220 -100 0 0 {name=p5 lab=rst}
C {ipin.sym} 40 -20 0 0 {name=p6 lab=ibias}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 120 50 0 0 {name=MNB W=1 L=1 nf=1 mult=1 body=vss model=nfet_g5v0d10v5 spiceprefix=X}
N 100 50 100 -20 {}
N 100 -20 140 -20 {}
N 140 -20 140 20 {}
N 40 -20 100 -20 {}
N 140 80 140 100 {}
C {lab_pin.sym} 140 100 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 300 50 0 0 {name=MNB2 W=1 L=1 nf=1 mult=1 body=vss model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 50 0 0 {name=l8 sig_type=std_logic lab=ibias}
N 320 80 320 100 {}
C {lab_pin.sym} 320 100 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 300 -400 0 0 {name=MPB W=1 L=1 nf=1 mult=1 body=vdd model=pfet_g5v0d10v5 spiceprefix=X}
N 320 -430 320 -450 {}
C {lab_pin.sym} 320 -450 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 280 -400 280 -340 {}
N 280 -340 320 -340 {}
N 320 -370 320 -340 {}
N 320 -340 320 -200 {}
N 320 -200 320 20 {}
C {lab_pin.sym} 320 -200 0 1 {name=l11 sig_type=std_logic lab=pb}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 480 50 0 0 {name=MNB3 W=1 L=1 nf=1 mult=1 body=vss model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 50 0 0 {name=l12 sig_type=std_logic lab=ibias}
N 500 80 500 100 {}
C {lab_pin.sym} 500 100 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 480 -400 0 0 {name=MPB3 W=1 L=1 nf=1 mult=1 body=vdd model=pfet_g5v0d10v5 spiceprefix=X}
N 500 -430 500 -450 {}
C {lab_pin.sym} 500 -450 0 1 {name=l14 sig_type=std_logic lab=vdd}
N 460 -400 460 -340 {}
N 460 -340 500 -340 {}
N 500 -370 500 -340 {}
N 500 -340 500 -200 {}
N 500 -200 500 20 {}
C {lab_pin.sym} 500 -200 0 1 {name=l15 sig_type=std_logic lab=pcas}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 660 -400 0 0 {name=MPB4 W=1 L=1 nf=1 mult=1 body=vdd model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 640 -400 0 0 {name=l16 sig_type=std_logic lab=pb}
N 680 -430 680 -450 {}
C {lab_pin.sym} 680 -450 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 660 50 0 0 {name=MNB4 W=1 L=1 nf=1 mult=1 body=vss model=nfet_g5v0d10v5 spiceprefix=X}
N 680 80 680 100 {}
C {lab_pin.sym} 680 100 0 1 {name=l18 sig_type=std_logic lab=vss}
N 640 50 640 -10 {}
N 640 -10 680 -10 {}
N 680 20 680 -10 {}
N 680 -10 680 -200 {}
N 680 -200 680 -370 {}
C {lab_pin.sym} 680 -200 0 1 {name=l19 sig_type=std_logic lab=ncas}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 900 -400 0 0 {name=MP1 W=1 L=1 nf=1 mult=1 body=vdd model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 -400 0 0 {name=l20 sig_type=std_logic lab=pb}
N 920 -430 920 -450 {}
C {lab_pin.sym} 920 -450 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 900 -250 0 0 {name=MC1 W=1 L=1 nf=1 mult=1 body=vdd model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 -250 0 0 {name=l22 sig_type=std_logic lab=pcas}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 900 -100 0 0 {name=MN3 W=1 L=1 nf=1 mult=1 body=vss model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l23 sig_type=std_logic lab=ncas}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 940 50 0 1 {name=ML1 W=1 L=1 nf=1 mult=1 body=vss model=nfet_g5v0d10v5 spiceprefix=X}
N 920 80 920 100 {}
C {lab_pin.sym} 920 100 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1460 -400 0 1 {name=MP2 W=1 L=1 nf=1 mult=1 body=vdd model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 -400 0 1 {name=l25 sig_type=std_logic lab=pb}
N 1440 -430 1440 -450 {}
C {lab_pin.sym} 1440 -450 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1460 -250 0 1 {name=MC2 W=1 L=1 nf=1 mult=1 body=vdd model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 -250 0 1 {name=l27 sig_type=std_logic lab=pcas}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1460 -100 0 1 {name=MN4 W=1 L=1 nf=1 mult=1 body=vss model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 -100 0 1 {name=l28 sig_type=std_logic lab=ncas}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1420 50 0 0 {name=ML2 W=1 L=1 nf=1 mult=1 body=vss model=nfet_g5v0d10v5 spiceprefix=X}
N 1440 80 1440 100 {}
C {lab_pin.sym} 1440 100 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_05v0_nvt.sym} 1060 -150 0 0 {name=MI1 W=1 L=1 nf=1 mult=1 body=vss model=nfet_05v0_nvt spiceprefix=X}
C {sky130_fd_pr/nfet3_05v0_nvt.sym} 1300 -150 0 1 {name=MI2 W=1 L=1 nf=1 mult=1 body=vss model=nfet_05v0_nvt spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1160 -40 0 0 {name=MT W=1 L=1 nf=1 mult=1 body=vss model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 -40 0 0 {name=l30 sig_type=std_logic lab=ibias}
N 1180 -10 1180 10 {}
C {lab_pin.sym} 1180 10 0 1 {name=l31 sig_type=std_logic lab=vss}
N 920 -370 920 -320 {}
N 920 -320 920 -280 {}
N 920 -320 1000 -320 {}
N 1000 -320 1080 -320 {}
N 1080 -320 1080 -180 {}
C {lab_wire.sym} 1000 -320 0 0 {name=l32 sig_type=std_logic lab=d1}
N 1440 -370 1440 -320 {}
N 1440 -320 1440 -280 {}
N 1440 -320 1360 -320 {}
N 1360 -320 1280 -320 {}
N 1280 -320 1280 -180 {}
C {lab_wire.sym} 1360 -320 0 0 {name=l33 sig_type=std_logic lab=d2}
N 920 -220 920 -175 {}
N 920 -175 920 -130 {}
N 920 -175 950 -175 {}
N 950 -175 980 -175 {}
N 980 -175 980 50 {}
C {lab_wire.sym} 950 -175 0 0 {name=l34 sig_type=std_logic lab=f1}
N 960 50 980 50 {}
N 980 50 1400 50 {}
N 920 -70 920 -25 {}
N 920 -25 920 20 {}
C {lab_wire.sym} 920 -25 0 1 {name=l35 sig_type=std_logic lab=s1}
N 1440 -70 1440 -25 {}
N 1440 -25 1440 20 {}
C {lab_wire.sym} 1440 -25 0 0 {name=l36 sig_type=std_logic lab=s2}
N 1080 -120 1180 -120 {}
N 1180 -120 1280 -120 {}
N 1180 -120 1180 -95 {}
N 1180 -95 1180 -70 {}
C {lab_wire.sym} 1180 -95 0 1 {name=l37 sig_type=std_logic lab=tail}
N 1040 -150 1020 -150 {}
C {lab_pin.sym} 1020 -150 0 0 {name=l38 sig_type=std_logic lab=sense}
N 1320 -150 1380 -150 {}
N 1440 -220 1440 -175 {}
N 1440 -175 1440 -130 {}
N 1440 -175 1530 -175 {}
N 1530 -175 1620 -175 {}
N 1620 -175 1620 -200 {}
C {lab_wire.sym} 1530 -175 0 0 {name=l39 sig_type=std_logic lab=x}
C {sky130_fd_pr/nfet3_05v0_nvt.sym} 1600 -230 0 0 {name=MS W=1 L=1 nf=1 mult=1 body=vss model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 1580 -230 0 0 {name=l40 sig_type=std_logic lab=ncas}
N 1620 -260 1620 -320 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1720 -400 0 0 {name=MG W=1 L=1 nf=1 mult=1 body=vdd model=pfet_g5v0d10v5 spiceprefix=X}
N 1740 -430 1740 -450 {}
C {lab_pin.sym} 1740 -450 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 1700 -400 1700 -340 {}
N 1700 -340 1740 -340 {}
N 1740 -370 1740 -340 {}
N 1740 -340 1740 -320 {}
N 1620 -320 1740 -320 {}
N 1740 -320 1960 -320 {}
N 1960 -320 2040 -320 {}
C {lab_wire.sym} 1960 -320 0 0 {name=l42 sig_type=std_logic lab=gate}
C {sky130_fd_pr/res_high_po_0p35.sym} 1880 -400 0 0 {name=RP[11:0] L=1 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1880 -430 1880 -450 {}
C {lab_pin.sym} 1880 -450 0 1 {name=l43 sig_type=std_logic lab=vdd,rp[10:0]}
N 1880 -370 1880 -350 {}
C {lab_pin.sym} 1880 -350 0 1 {name=l44 sig_type=std_logic lab=rp[10:0],gate}
C {lab_pin.sym} 1860 -400 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2060 -400 0 0 {name=M1 W=1 L=1 nf=1 mult=1 body=vdd model=pfet_g5v0d10v5 spiceprefix=X}
N 2080 -430 2080 -450 {}
C {lab_pin.sym} 2080 -450 0 1 {name=l46 sig_type=std_logic lab=vdd}
N 2040 -320 2040 -400 {}
N 2080 -370 2080 -300 {}
C {lab_pin.sym} 2080 -300 0 1 {name=l47 sig_type=std_logic lab=sense}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 -250 0 0 {name=RH L=1 model=res_high_po_0p35 spiceprefix=X mult=1}
N 2080 -300 2080 -280 {}
C {lab_pin.sym} 2060 -250 0 0 {name=l48 sig_type=std_logic lab=vss}
N 2080 -220 2080 -150 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 -100 0 0 {name=CH model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 2080 -150 2080 -130 {}
N 2080 -70 2080 -50 {}
C {lab_pin.sym} 2080 -50 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2260 -100 0 0 {name=MR W=1 L=1 nf=1 mult=1 body=vss model=nfet_g5v0d10v5 spiceprefix=X}
N 2280 -70 2280 -50 {}
C {lab_pin.sym} 2280 -50 0 1 {name=l50 sig_type=std_logic lab=vss}
N 2240 -100 2220 -100 {}
N 2080 -150 2180 -150 {}
N 2180 -150 2280 -150 {}
C {lab_wire.sym} 2180 -150 0 0 {name=l51 sig_type=std_logic lab=hold}
N 2280 -150 2280 -130 {}
C {sky130_fd_pr/nfet3_05v0_nvt.sym} 2420 -150 0 0 {name=MF W=1 L=1 nf=1 mult=1 body=vss model=nfet_05v0_nvt spiceprefix=X}
N 2440 -180 2440 -200 {}
C {lab_pin.sym} 2440 -200 0 1 {name=l52 sig_type=std_logic lab=vdd}
N 2280 -150 2400 -150 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2420 -20 0 0 {name=MFB W=1 L=1 nf=1 mult=1 body=vss model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2400 -20 0 0 {name=l53 sig_type=std_logic lab=ibias}
N 2440 10 2440 30 {}
C {lab_pin.sym} 2440 30 0 1 {name=l54 sig_type=std_logic lab=vss}
N 2440 -120 2440 -85 {}
N 2440 -85 2440 -50 {}
N 2440 -85 2560 -85 {}
