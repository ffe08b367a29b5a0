v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transconductor} 0 -200 0 0 0.6 0.6 {}
T {typed out by xschem/tables/transconductor.tcl from its device table; edit the table, not this file} 0 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=vinp}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=vinn}
C {devices/opin.sym} -300 120 0 0 {name=p5 lab=iinp}
C {devices/opin.sym} -300 150 0 0 {name=p6 lab=iinn}
C {devices/ipin.sym} -300 180 0 0 {name=p7 lab=cm_ctl}
C {devices/iopin.sym} -300 210 0 0 {name=p8 lab=ibias}
C {devices/ipin.sym} -300 240 0 0 {name=p9 lab=en}
C {devices/opin.sym} -300 270 0 0 {name=p10 lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MBD
L=8
W=16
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
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ibias diode at 10 uA, L of the fold sinks so they copy it} 240 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MBM
L=8
W=32
nf=2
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
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=bsw}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {2x mirror: 20 uA for the PMOS diode, which charges about 25 pF of source gates within the wake time} 640 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MBE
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
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l9 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l10 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l11 sig_type=std_logic lab=bsw}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {opens the reference branch in power-down} 1040 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPD
L=4
W=64
nf=4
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
C {devices/lab_pin.sym} 1520 30 0 1 {name=l13 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {PMOS source diode at 20 uA, same L and current density as the tails} 1440 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MPU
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
C {devices/lab_pin.sym} 1920 30 0 1 {name=l17 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l18 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {pulls the PMOS source gates to vdd in power-down} 1840 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MPO
L=4
W=16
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
C {devices/lab_pin.sym} 320 330 0 1 {name=l21 sig_type=std_logic lab=vco}
C {devices/lab_pin.sym} 280 300 0 0 {name=l22 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 270 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 300 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {5 uA, a quarter of the diode, into the NMOS cascode's gate diode} 240 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 300 0 0 {name=MNO
L=3
W=1.2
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
C {devices/lab_pin.sym} 720 270 0 1 {name=l25 sig_type=std_logic lab=vco}
C {devices/lab_pin.sym} 680 300 0 0 {name=l26 sig_type=std_logic lab=vco}
C {devices/lab_pin.sym} 720 330 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {narrow diode: its VGS less the cascode's leaves about 0.3 V on the sink's drain} 640 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MRP
L=4
W=32
nf=2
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
C {devices/lab_pin.sym} 320 630 0 1 {name=l29 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 280 600 0 0 {name=l30 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 570 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 600 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {10 uA, half the diode: 5 uA down each replica branch} 240 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 700 600 0 0 {name=RR
W=0.35
L=85
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 570 0 1 {name=l33 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 700 630 0 1 {name=l34 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 680 600 0 0 {name=l35 sig_type=std_logic lab=vss}
T {about 80 kOhm: 0.4 V of follower headroom and half swing at 5 uA} 640 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=MRX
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l36 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l37 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l39 sig_type=std_logic lab=vss}
T {replica of the sense diode at its current density} 1040 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=MRS
L=1
W=80
nf=4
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
C {devices/lab_pin.sym} 1520 630 0 1 {name=l40 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l41 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l42 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {replica of the follower at its current density: vcm sits one follower VSG below nr} 1440 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 600 0 0 {name=MRN
L=8
W=8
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
C {devices/lab_pin.sym} 1920 570 0 1 {name=l44 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l45 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1920 630 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 600 0 1 {name=l47 sig_type=std_logic lab=vss}
T {5 uA out of the follower replica} 1840 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MTA
L=4
W=192
nf=8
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
C {devices/lab_pin.sym} 320 930 0 1 {name=l48 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 280 900 0 0 {name=l49 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 870 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 900 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {split tail, 3x the diode: 59 uA, so the loop device still carries 5 uA at -2J with the 44 uA tail of ss_cold} 240 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 900 0 0 {name=MSA
L=1
W=160
nf=8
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
C {devices/lab_pin.sym} 720 930 0 1 {name=l52 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 680 900 0 0 {name=l53 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 720 870 0 1 {name=l54 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 720 900 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {sense follower at 10 uA: 160 um2 for its VT mismatch over RD, and deep weak inversion keeps its gate-source capacitance off the source node} 640 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 900 0 0 {name=MXA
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 870 0 1 {name=l56 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l57 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1120 930 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 900 0 1 {name=l59 sig_type=std_logic lab=vss}
T {sense diode: standard Vt for its lower mismatch; 16 um2 at 10 uA keeps its pole near 200 MHz} 1040 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MNA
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l60 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l61 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l63 sig_type=std_logic lab=vss}
T {inverting gain stage of the local loop, 1:1 with the diode; their mismatch moves the follower current and leads the offset budget} 1440 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 900 0 0 {name=MGA
L=4
W=32
nf=2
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
C {devices/lab_pin.sym} 1920 930 0 1 {name=l64 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1880 900 0 0 {name=l65 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1920 870 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 900 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {load of the gain stage, half the diode, 10 uA: it sets the follower current, and it is the only pull-up of ga in a large step} 1840 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 900 0 0 {name=MUA
L=0.15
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
C {devices/lab_pin.sym} 2320 930 0 1 {name=l68 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 2280 900 0 0 {name=l69 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2320 870 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 900 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {holds the loop device off in power-down} 2240 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1200 0 0 {name=MIA
L=0.35
W=480
nf=24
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
C {devices/lab_pin.sym} 320 1230 0 1 {name=l72 sig_type=std_logic lab=iinp}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l73 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l74 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {loop device in weak inversion, drain on the cell: the loop holds its current at the tail's less the follower's and the resistor's, and its gate-source capacitance is the loop's compensation} 240 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1200 0 0 {name=MKA
L=4
W=60
nf=6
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
C {devices/lab_pin.sym} 720 1170 0 1 {name=l76 sig_type=std_logic lab=ka}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l77 sig_type=std_logic lab=cm_ctl}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l79 sig_type=std_logic lab=vss}
T {output sink trimmed by the cmfb, about 47 uA quiescent; W/L of 15 for a low VDSAT under the cascode, and its 240 um2 of gate is what the cmfb slews at wake} 640 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1200 0 0 {name=MEA
L=0.5
W=120
nf=6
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
C {devices/lab_pin.sym} 1120 1170 0 1 {name=l80 sig_type=std_logic lab=iinp}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l81 sig_type=std_logic lab=vco}
C {devices/lab_pin.sym} 1120 1230 0 1 {name=l82 sig_type=std_logic lab=ka}
C {devices/lab_pin.sym} 1120 1200 0 1 {name=l83 sig_type=std_logic lab=vss}
T {cascode of the sink} 1040 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=MTB
L=4
W=192
nf=8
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
C {devices/lab_pin.sym} 320 1530 0 1 {name=l84 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l85 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l87 sig_type=std_logic lab=vdd}
T {matched to MTA} 240 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1500 0 0 {name=MSB
L=1
W=160
nf=8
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
C {devices/lab_pin.sym} 720 1530 0 1 {name=l88 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l89 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 720 1470 0 1 {name=l90 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 720 1500 0 1 {name=l91 sig_type=std_logic lab=vdd}
T {matched to MSA} 640 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1500 0 0 {name=MXB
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1470 0 1 {name=l92 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1080 1500 0 0 {name=l93 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1120 1530 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 1500 0 1 {name=l95 sig_type=std_logic lab=vss}
T {matched to MXA} 1040 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=MNB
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1470 0 1 {name=l96 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l97 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1520 1530 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1500 0 1 {name=l99 sig_type=std_logic lab=vss}
T {matched to MNA} 1440 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1500 0 0 {name=MGB
L=4
W=32
nf=2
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
C {devices/lab_pin.sym} 1920 1530 0 1 {name=l100 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1880 1500 0 0 {name=l101 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1920 1470 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 1500 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {matched to MGA} 1840 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1500 0 0 {name=MUB
L=0.15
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
C {devices/lab_pin.sym} 2320 1530 0 1 {name=l104 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 2280 1500 0 0 {name=l105 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2320 1470 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 1500 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {matched to MUA} 2240 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1800 0 0 {name=MIB
L=0.35
W=480
nf=24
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
C {devices/lab_pin.sym} 320 1830 0 1 {name=l108 sig_type=std_logic lab=iinn}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l109 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 320 1770 0 1 {name=l110 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 320 1800 0 1 {name=l111 sig_type=std_logic lab=vdd}
T {matched to MIA} 240 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1800 0 0 {name=MKB
L=4
W=60
nf=6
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
C {devices/lab_pin.sym} 720 1770 0 1 {name=l112 sig_type=std_logic lab=kb}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l113 sig_type=std_logic lab=cm_ctl}
C {devices/lab_pin.sym} 720 1830 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1800 0 1 {name=l115 sig_type=std_logic lab=vss}
T {matched to MKA} 640 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1800 0 0 {name=MEB
L=0.5
W=120
nf=6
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
C {devices/lab_pin.sym} 1120 1770 0 1 {name=l116 sig_type=std_logic lab=iinn}
C {devices/lab_pin.sym} 1080 1800 0 0 {name=l117 sig_type=std_logic lab=vco}
C {devices/lab_pin.sym} 1120 1830 0 1 {name=l118 sig_type=std_logic lab=kb}
C {devices/lab_pin.sym} 1120 1800 0 1 {name=l119 sig_type=std_logic lab=vss}
T {matched to MEA} 1040 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 2100 0 0 {name=RD
W=1.41
L=46
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 2070 0 1 {name=l120 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 300 2130 0 1 {name=l121 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l122 sig_type=std_logic lab=vss}
T {degeneration: about 13 kOhm, since the loops hold each source on its input, 0.4 V gives 30 uA} 240 2160 0 0 0.15 0.15 {}
