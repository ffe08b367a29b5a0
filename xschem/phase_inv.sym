v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @@A @@Y @VPWR @VGND phase_inv n=@n"
template="name=x1 n=1 VPWR=VPWR VGND=VGND"
extra="VPWR VGND"
}
V {}
S {}
E {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
L 4 30 0 40 0 {}
L 4 -40 0 -20 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
A 4 25 0 5 180 360 {}
T {A} -35 -14 0 0 0.2 0.2 {}
T {Y} 35 -14 0 1 0.2 0.2 {}
T {@name} 2.5 15 0 0 0.2 0.2 {}
T {phase_inv n=@n} -7.5 -25 0 0 0.2 0.2 {}
