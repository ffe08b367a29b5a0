v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} 0 -200 0 0 0.6 0.6 {}
T {typed out by xschem/tables/bias.tcl from its device table; edit the table, not this file} 0 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=en}
C {devices/opin.sym} -300 90 0 0 {name=p4 lab=ib_gm}
C {devices/opin.sym} -300 120 0 0 {name=p5 lab=ib_cm}
C {devices/opin.sym} -300 150 0 0 {name=p6 lab=ib_reg}
C {devices/opin.sym} -300 180 0 0 {name=p7 lab=ij}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 0 0 0 {name=M1
L=2
W=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 30 0 1 {name=l1 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {high-Vt diode; its Vt against M2 sets the current} 240 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M2
L=2
W=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 30 0 1 {name=l5 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l7 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=rs}
T {standard-Vt twin of M1, body at its source; L = 2 um halves the supply pull of L = 1 um} 640 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=R1
W=1
L=79
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l10 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {about 68 mV of threshold difference over 26 kOhm gives the 2.5 uA core} 1040 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M3
L=4
W=2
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
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l12 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l13 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l15 sig_type=std_logic lab=vss}
T {long L against vdd} 1440 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 0 0 0 {name=M4
L=4
W=2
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
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l16 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l17 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l19 sig_type=std_logic lab=vss}
T {matches M3} 1840 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M5
L=1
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
C {devices/lab_pin.sym} 320 270 0 1 {name=l20 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 280 300 0 0 {name=l21 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 320 330 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 300 0 1 {name=l23 sig_type=std_logic lab=vss}
T {start-up kick into pg} 240 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=M6
L=19
W=0.42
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
C {devices/lab_pin.sym} 720 330 0 1 {name=l24 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 680 300 0 0 {name=l25 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 720 270 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 300 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {weak pull-up, well under the core current; the kit's L = 20 um bin has a negative Pclm at -40 C, which stops an operating point} 640 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 300 0 0 {name=M7
L=4
W=2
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
C {devices/lab_pin.sym} 1120 270 0 1 {name=l28 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l29 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l31 sig_type=std_logic lab=vss}
T {core current sense, releases start-up} 1040 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M8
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
C {devices/lab_pin.sym} 1520 270 0 1 {name=l32 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l33 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l35 sig_type=std_logic lab=vss}
T {holds start-up off while disabled} 1440 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M9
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
C {devices/lab_pin.sym} 320 630 0 1 {name=l36 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 280 600 0 0 {name=l37 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 570 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 600 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {enable inverter} 240 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=M10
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
C {devices/lab_pin.sym} 720 570 0 1 {name=l40 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 680 600 0 0 {name=l41 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 720 630 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 600 0 1 {name=l43 sig_type=std_logic lab=vss}
T {enable inverter} 640 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 600 0 0 {name=M11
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
C {devices/lab_pin.sym} 1120 630 0 1 {name=l44 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l45 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {cuts every PMOS branch} 1040 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M12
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
C {devices/lab_pin.sym} 1520 570 0 1 {name=l48 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l49 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l51 sig_type=std_logic lab=vss}
T {cuts the NMOS branches} 1440 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 900 0 0 {name=M13
L=2
W=4
nf=1
mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 930 0 1 {name=l52 sig_type=std_logic lab=ij}
C {devices/lab_pin.sym} 280 900 0 0 {name=l53 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 870 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 900 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {J = 24 units of the core unit} 240 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 900 0 0 {name=M14
L=2
W=4
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 930 0 1 {name=l56 sig_type=std_logic lab=ib_gm}
C {devices/lab_pin.sym} 680 900 0 0 {name=l57 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 720 870 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 900 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {10 uA} 640 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 900 0 0 {name=M15
L=2
W=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 930 0 1 {name=l60 sig_type=std_logic lab=ib_cm}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l61 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1120 870 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 900 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {5 uA} 1040 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 900 0 0 {name=M16
L=2
W=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l64 sig_type=std_logic lab=ib_reg}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l65 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {5 uA} 1440 960 0 0 0.15 0.15 {}
