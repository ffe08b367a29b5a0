v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rail_regulator} 0 -200 0 0 0.6 0.6 {}
T {typed out by xschem/tables/rail_regulator.tcl from its device table; edit the table, not this file} 0 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=vddc}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=vq}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=ibias}
C {devices/ipin.sym} -300 150 0 0 {name=p6 lab=ij}
C {devices/ipin.sym} -300 180 0 0 {name=p7 lab=en}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M1
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {reference, same as the composite NMOS} 240 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=ij}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {passes J into the reference when enabled} 640 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C1
model=cap_mim_m3_1
W=25
L=25
MF=4
spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l9 sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l10 sig_type=std_logic lab=vss}
T {vq decoupling against switch kicks} 1040 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M3
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l11 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l12 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {replica composite NMOS} 1440 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 0 0 0 {name=M4
L=1
W=24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l15 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l16 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l17 sig_type=std_logic lab=vddc}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l18 sig_type=std_logic lab=vddc}
T {replica composite PMOS} 1840 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2300 0 0 0 {name=R1
W=1
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 -30 0 1 {name=l19 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 2300 30 0 1 {name=l20 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l21 sig_type=std_logic lab=vss}
T {sense-line resistor, about 1 kOhm; the loop gain bench injects across it} 2240 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M5
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 270 0 1 {name=l22 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 280 300 0 0 {name=l23 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 320 330 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 300 0 1 {name=l25 sig_type=std_logic lab=vss}
T {ibias input diode, 5 uA} 240 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M6
L=2
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 270 0 1 {name=l26 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 680 300 0 0 {name=l27 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 720 330 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 300 0 1 {name=l29 sig_type=std_logic lab=vss}
T {half of ibias} 640 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=M7
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l30 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l31 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {tail bias diode} 1040 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=M8
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l34 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l35 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {5 uA tail} 1440 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=M9
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 630 0 1 {name=l38 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 280 600 0 0 {name=l39 sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 320 570 0 1 {name=l40 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 600 0 1 {name=l41 sig_type=std_logic lab=tail}
T {low-Vt pair, body at source for headroom at ss_cold} 240 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 600 0 0 {name=M10
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 630 0 1 {name=l42 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 680 600 0 0 {name=l43 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 720 570 0 1 {name=l44 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 600 0 1 {name=l45 sig_type=std_logic lab=tail}
T {matches M9} 640 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=M11
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l46 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l47 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l49 sig_type=std_logic lab=vss}
T {pair load} 1040 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M12
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l50 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l51 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l53 sig_type=std_logic lab=vss}
T {pair load} 1440 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 600 0 0 {name=M13
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 570 0 1 {name=l54 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l55 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1920 630 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 600 0 1 {name=l57 sig_type=std_logic lab=vss}
T {folds side A up} 1840 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 600 0 0 {name=M14
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 630 0 1 {name=l58 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l59 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 2320 570 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 600 0 1 {name=l61 sig_type=std_logic lab=vdd}
T {side A mirror} 2240 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=M15
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 930 0 1 {name=l62 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 280 900 0 0 {name=l63 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 320 870 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 900 0 1 {name=l65 sig_type=std_logic lab=vdd}
T {sources side A} 240 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=M16
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 870 0 1 {name=l66 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 680 900 0 0 {name=l67 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 720 930 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 900 0 1 {name=l69 sig_type=std_logic lab=vss}
T {sinks side B} 640 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=M17
L=0.25
W=400
nf=80
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l70 sig_type=std_logic lab=vddc}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l71 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l73 sig_type=std_logic lab=vdd}
T {standard Vt for low off leakage; VDSAT under 120 mV at 400 uA, ss_cold} 240 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1200 0 0 {name=C3
model=cap_mim_m3_1
W=15
L=15
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 1170 0 1 {name=l74 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 700 1230 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {gate compensation to vdd, so supply steps move gate and source together} 640 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1200 0 0 {name=C2
model=cap_mim_m3_1
W=30
L=30
MF=11
spiceprefix=X}
C {devices/lab_pin.sym} 1100 1170 0 1 {name=l76 sig_type=std_logic lab=vddc}
C {devices/lab_pin.sym} 1100 1230 0 1 {name=l77 sig_type=std_logic lab=vss}
T {rail decoupling, sets the output pole} 1040 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=M18
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l78 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l79 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l81 sig_type=std_logic lab=vdd}
T {enable inverter} 240 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1500 0 0 {name=M19
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1470 0 1 {name=l82 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l83 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 720 1530 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1500 0 1 {name=l85 sig_type=std_logic lab=vss}
T {enable inverter} 640 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1500 0 0 {name=M20
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1530 0 1 {name=l86 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1080 1500 0 0 {name=l87 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1120 1470 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 1500 0 1 {name=l89 sig_type=std_logic lab=vdd}
T {pass device off} 1040 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=M21
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1470 0 1 {name=l90 sig_type=std_logic lab=vddc}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l91 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1520 1530 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1500 0 1 {name=l93 sig_type=std_logic lab=vss}
T {rail pull-down} 1440 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1500 0 0 {name=M22
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 1470 0 1 {name=l94 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1880 1500 0 0 {name=l95 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1920 1530 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 1500 0 1 {name=l97 sig_type=std_logic lab=vss}
T {amplifier bias off} 1840 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1500 0 0 {name=M23
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 1530 0 1 {name=l98 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2280 1500 0 0 {name=l99 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2320 1470 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 1500 0 1 {name=l101 sig_type=std_logic lab=vdd}
T {tail off} 2240 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1800 0 0 {name=M24
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l102 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l103 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 1770 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1800 0 1 {name=l105 sig_type=std_logic lab=vdd}
T {output source off} 240 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1800 0 0 {name=M25
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1770 0 1 {name=l106 sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l107 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 720 1830 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1800 0 1 {name=l109 sig_type=std_logic lab=vss}
T {reference off} 640 1860 0 0 0.15 0.15 {}
