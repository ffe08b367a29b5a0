v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The kit's inv_2, inv_4 and inv_8 are two, four and eight inv_1 fingers in parallel. Each stage here
is phase_inv (spice/phase_inv.spice), the same fingers as one device with the multiplier n, which ngspice evaluates
once where the kit's cell costs one evaluation a finger.} -400 -500 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p2 lab=r_p1}
C {devices/ipin.sym} -400 -310 0 0 {name=p3 lab=r_p1a}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=r_p1b}
C {devices/ipin.sym} -400 -250 0 0 {name=p5 lab=r_p2}
C {devices/ipin.sym} -400 -220 0 0 {name=p6 lab=r_p2a}
C {devices/ipin.sym} -400 -190 0 0 {name=p7 lab=r_p2b}
C {devices/ipin.sym} -400 -160 0 0 {name=p8 lab=r_dump}
C {devices/ipin.sym} -400 -130 0 0 {name=p9 lab=r_hold}
C {devices/opin.sym} -400 -100 0 0 {name=p10 lab=p1}
C {devices/opin.sym} -400 -70 0 0 {name=p11 lab=p1_b}
C {devices/opin.sym} -400 -40 0 0 {name=p12 lab=p1a}
C {devices/opin.sym} -400 -10 0 0 {name=p13 lab=p1a_b}
C {devices/opin.sym} -400 20 0 0 {name=p14 lab=p1b}
C {devices/opin.sym} -400 50 0 0 {name=p15 lab=p1b_b}
C {devices/opin.sym} -400 80 0 0 {name=p16 lab=p2}
C {devices/opin.sym} -400 110 0 0 {name=p17 lab=p2_b}
C {devices/opin.sym} -400 140 0 0 {name=p18 lab=p2a}
C {devices/opin.sym} -400 170 0 0 {name=p19 lab=p2a_b}
C {devices/opin.sym} -400 200 0 0 {name=p20 lab=p2b}
C {devices/opin.sym} -400 230 0 0 {name=p21 lab=p2b_b}
C {devices/opin.sym} -400 260 0 0 {name=p22 lab=dump}
C {devices/opin.sym} -400 290 0 0 {name=p23 lab=dump_b}
C {devices/opin.sym} -400 320 0 0 {name=p24 lab=hold}
C {devices/opin.sym} -400 350 0 0 {name=p25 lab=hold_b}
C {devices/lab_pin.sym} 0 0 0 0 {name=l0 sig_type=std_logic lab=r_p1}
C {phase_inv.sym} 40 0 0 0 {name=xp1_t1 n=1 VPWR=vdd VGND=vss}
T {phase_inv n=1, the kit's inv_1: loaded by the inv_4, which slows it to the delay of two complement stages} 0 22 0 0 0.15 0.15 {}
N 80 0 200 0 {lab=p1_true1}
C {phase_inv.sym} 240 0 0 0 {name=xp1_t2 n=4 VPWR=vdd VGND=vss}
T {phase_inv n=4, the kit's inv_4 finger for finger: about 40 fF of switch gates with 10-90 % edges under 0.3 ns} 200 22 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 0 0 1 {name=l1 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 0 90 0 0 {name=l2 sig_type=std_logic lab=r_p1}
C {phase_inv.sym} 40 90 0 0 {name=xp1_c1 n=1 VPWR=vdd VGND=vss}
T {phase_inv n=1, the kit's inv_1: same input load as the true side} 0 112 0 0 0.15 0.15 {}
N 80 90 200 90 {lab=p1_comp1}
C {phase_inv.sym} 240 90 0 0 {name=xp1_c2 n=2 VPWR=vdd VGND=vss}
T {phase_inv n=2, the kit's inv_2 finger for finger: matches the complement delay to the true side} 200 112 0 0 0.15 0.15 {}
N 280 90 400 90 {lab=p1_comp2}
C {phase_inv.sym} 440 90 0 0 {name=xp1_c3 n=4 VPWR=vdd VGND=vss}
T {phase_inv n=4, the kit's inv_4 finger for finger: about 40 fF of switch gates with 10-90 % edges under 0.3 ns} 400 112 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 90 0 1 {name=l3 sig_type=std_logic lab=p1_b}
T {p1: true inv_1 > inv_4, complement inv_1 > inv_2 > inv_4} 720 30 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 0 220 0 0 {name=l4 sig_type=std_logic lab=r_p1a}
C {phase_inv.sym} 40 220 0 0 {name=xp1a_t1 n=1 VPWR=vdd VGND=vss}
T {phase_inv n=1, the kit's inv_1: loaded by the inv_8, which slows it to the delay of two complement stages} 0 242 0 0 0.15 0.15 {}
N 80 220 200 220 {lab=p1a_true1}
C {phase_inv.sym} 240 220 0 0 {name=xp1a_t2 n=8 VPWR=vdd VGND=vss}
T {phase_inv n=8, the kit's inv_8 finger for finger: about 60 fF of switch gates with 10-90 % edges under 0.3 ns} 200 242 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 220 0 1 {name=l5 sig_type=std_logic lab=p1a}
C {devices/lab_pin.sym} 0 310 0 0 {name=l6 sig_type=std_logic lab=r_p1a}
C {phase_inv.sym} 40 310 0 0 {name=xp1a_c1 n=1 VPWR=vdd VGND=vss}
T {phase_inv n=1, the kit's inv_1: same input load as the true side} 0 332 0 0 0.15 0.15 {}
N 80 310 200 310 {lab=p1a_comp1}
C {phase_inv.sym} 240 310 0 0 {name=xp1a_c2 n=2 VPWR=vdd VGND=vss}
T {phase_inv n=2, the kit's inv_2 finger for finger: matches the complement delay to the true side} 200 332 0 0 0.15 0.15 {}
N 280 310 400 310 {lab=p1a_comp2}
C {phase_inv.sym} 440 310 0 0 {name=xp1a_c3 n=8 VPWR=vdd VGND=vss}
T {phase_inv n=8, the kit's inv_8 finger for finger: about 60 fF of switch gates with 10-90 % edges under 0.3 ns} 400 332 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 310 0 1 {name=l7 sig_type=std_logic lab=p1a_b}
T {p1a: true inv_1 > inv_8, complement inv_1 > inv_2 > inv_8} 720 250 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 0 440 0 0 {name=l8 sig_type=std_logic lab=r_p1b}
C {phase_inv.sym} 40 440 0 0 {name=xp1b_t1 n=1 VPWR=vdd VGND=vss}
T {phase_inv n=1, the kit's inv_1: loaded by the inv_8, which slows it to the delay of two complement stages} 0 462 0 0 0.15 0.15 {}
N 80 440 200 440 {lab=p1b_true1}
C {phase_inv.sym} 240 440 0 0 {name=xp1b_t2 n=8 VPWR=vdd VGND=vss}
T {phase_inv n=8, the kit's inv_8 finger for finger: about 60 fF of switch gates with 10-90 % edges under 0.3 ns} 200 462 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 440 0 1 {name=l9 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 0 530 0 0 {name=l10 sig_type=std_logic lab=r_p1b}
C {phase_inv.sym} 40 530 0 0 {name=xp1b_c1 n=1 VPWR=vdd VGND=vss}
T {phase_inv n=1, the kit's inv_1: same input load as the true side} 0 552 0 0 0.15 0.15 {}
N 80 530 200 530 {lab=p1b_comp1}
C {phase_inv.sym} 240 530 0 0 {name=xp1b_c2 n=2 VPWR=vdd VGND=vss}
T {phase_inv n=2, the kit's inv_2 finger for finger: matches the complement delay to the true side} 200 552 0 0 0.15 0.15 {}
N 280 530 400 530 {lab=p1b_comp2}
C {phase_inv.sym} 440 530 0 0 {name=xp1b_c3 n=8 VPWR=vdd VGND=vss}
T {phase_inv n=8, the kit's inv_8 finger for finger: about 60 fF of switch gates with 10-90 % edges under 0.3 ns} 400 552 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 530 0 1 {name=l11 sig_type=std_logic lab=p1b_b}
T {p1b: true inv_1 > inv_8, complement inv_1 > inv_2 > inv_8} 720 470 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 0 660 0 0 {name=l12 sig_type=std_logic lab=r_p2}
C {phase_inv.sym} 40 660 0 0 {name=xp2_t1 n=1 VPWR=vdd VGND=vss}
T {phase_inv n=1, the kit's inv_1: loaded by the inv_4, which slows it to the delay of two complement stages} 0 682 0 0 0.15 0.15 {}
N 80 660 200 660 {lab=p2_true1}
C {phase_inv.sym} 240 660 0 0 {name=xp2_t2 n=4 VPWR=vdd VGND=vss}
T {phase_inv n=4, the kit's inv_4 finger for finger: about 40 fF of switch gates with 10-90 % edges under 0.3 ns} 200 682 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 660 0 1 {name=l13 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 0 750 0 0 {name=l14 sig_type=std_logic lab=r_p2}
C {phase_inv.sym} 40 750 0 0 {name=xp2_c1 n=1 VPWR=vdd VGND=vss}
T {phase_inv n=1, the kit's inv_1: same input load as the true side} 0 772 0 0 0.15 0.15 {}
N 80 750 200 750 {lab=p2_comp1}
C {phase_inv.sym} 240 750 0 0 {name=xp2_c2 n=2 VPWR=vdd VGND=vss}
T {phase_inv n=2, the kit's inv_2 finger for finger: matches the complement delay to the true side} 200 772 0 0 0.15 0.15 {}
N 280 750 400 750 {lab=p2_comp2}
C {phase_inv.sym} 440 750 0 0 {name=xp2_c3 n=4 VPWR=vdd VGND=vss}
T {phase_inv n=4, the kit's inv_4 finger for finger: about 40 fF of switch gates with 10-90 % edges under 0.3 ns} 400 772 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 750 0 1 {name=l15 sig_type=std_logic lab=p2_b}
T {p2: true inv_1 > inv_4, complement inv_1 > inv_2 > inv_4} 720 690 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 0 880 0 0 {name=l16 sig_type=std_logic lab=r_p2a}
C {phase_inv.sym} 40 880 0 0 {name=xp2a_t1 n=1 VPWR=vdd VGND=vss}
T {phase_inv n=1, the kit's inv_1: loaded by the inv_8, which slows it to the delay of two complement stages} 0 902 0 0 0.15 0.15 {}
N 80 880 200 880 {lab=p2a_true1}
C {phase_inv.sym} 240 880 0 0 {name=xp2a_t2 n=8 VPWR=vdd VGND=vss}
T {phase_inv n=8, the kit's inv_8 finger for finger: about 60 fF of switch gates with 10-90 % edges under 0.3 ns} 200 902 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 880 0 1 {name=l17 sig_type=std_logic lab=p2a}
C {devices/lab_pin.sym} 0 970 0 0 {name=l18 sig_type=std_logic lab=r_p2a}
C {phase_inv.sym} 40 970 0 0 {name=xp2a_c1 n=1 VPWR=vdd VGND=vss}
T {phase_inv n=1, the kit's inv_1: same input load as the true side} 0 992 0 0 0.15 0.15 {}
N 80 970 200 970 {lab=p2a_comp1}
C {phase_inv.sym} 240 970 0 0 {name=xp2a_c2 n=2 VPWR=vdd VGND=vss}
T {phase_inv n=2, the kit's inv_2 finger for finger: matches the complement delay to the true side} 200 992 0 0 0.15 0.15 {}
N 280 970 400 970 {lab=p2a_comp2}
C {phase_inv.sym} 440 970 0 0 {name=xp2a_c3 n=8 VPWR=vdd VGND=vss}
T {phase_inv n=8, the kit's inv_8 finger for finger: about 60 fF of switch gates with 10-90 % edges under 0.3 ns} 400 992 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 970 0 1 {name=l19 sig_type=std_logic lab=p2a_b}
T {p2a: true inv_1 > inv_8, complement inv_1 > inv_2 > inv_8} 720 910 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 0 1100 0 0 {name=l20 sig_type=std_logic lab=r_p2b}
C {phase_inv.sym} 40 1100 0 0 {name=xp2b_t1 n=1 VPWR=vdd VGND=vss}
T {phase_inv n=1, the kit's inv_1: loaded by the inv_8, which slows it to the delay of two complement stages} 0 1122 0 0 0.15 0.15 {}
N 80 1100 200 1100 {lab=p2b_true1}
C {phase_inv.sym} 240 1100 0 0 {name=xp2b_t2 n=8 VPWR=vdd VGND=vss}
T {phase_inv n=8, the kit's inv_8 finger for finger: about 60 fF of switch gates with 10-90 % edges under 0.3 ns} 200 1122 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 1100 0 1 {name=l21 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 0 1190 0 0 {name=l22 sig_type=std_logic lab=r_p2b}
C {phase_inv.sym} 40 1190 0 0 {name=xp2b_c1 n=1 VPWR=vdd VGND=vss}
T {phase_inv n=1, the kit's inv_1: same input load as the true side} 0 1212 0 0 0.15 0.15 {}
N 80 1190 200 1190 {lab=p2b_comp1}
C {phase_inv.sym} 240 1190 0 0 {name=xp2b_c2 n=2 VPWR=vdd VGND=vss}
T {phase_inv n=2, the kit's inv_2 finger for finger: matches the complement delay to the true side} 200 1212 0 0 0.15 0.15 {}
N 280 1190 400 1190 {lab=p2b_comp2}
C {phase_inv.sym} 440 1190 0 0 {name=xp2b_c3 n=8 VPWR=vdd VGND=vss}
T {phase_inv n=8, the kit's inv_8 finger for finger: about 60 fF of switch gates with 10-90 % edges under 0.3 ns} 400 1212 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 1190 0 1 {name=l23 sig_type=std_logic lab=p2b_b}
T {p2b: true inv_1 > inv_8, complement inv_1 > inv_2 > inv_8} 720 1130 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 0 1320 0 0 {name=l24 sig_type=std_logic lab=r_dump}
C {phase_inv.sym} 40 1320 0 0 {name=xdump_t1 n=1 VPWR=vdd VGND=vss}
T {phase_inv n=1, the kit's inv_1: loaded by the inv_4, which slows it to the delay of two complement stages} 0 1342 0 0 0.15 0.15 {}
N 80 1320 200 1320 {lab=dump_true1}
C {phase_inv.sym} 240 1320 0 0 {name=xdump_t2 n=4 VPWR=vdd VGND=vss}
T {phase_inv n=4, the kit's inv_4 finger for finger: about 40 fF of switch gates with 10-90 % edges under 0.3 ns} 200 1342 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 1320 0 1 {name=l25 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l26 sig_type=std_logic lab=r_dump}
C {phase_inv.sym} 40 1410 0 0 {name=xdump_c1 n=1 VPWR=vdd VGND=vss}
T {phase_inv n=1, the kit's inv_1: same input load as the true side} 0 1432 0 0 0.15 0.15 {}
N 80 1410 200 1410 {lab=dump_comp1}
C {phase_inv.sym} 240 1410 0 0 {name=xdump_c2 n=2 VPWR=vdd VGND=vss}
T {phase_inv n=2, the kit's inv_2 finger for finger: matches the complement delay to the true side} 200 1432 0 0 0.15 0.15 {}
N 280 1410 400 1410 {lab=dump_comp2}
C {phase_inv.sym} 440 1410 0 0 {name=xdump_c3 n=4 VPWR=vdd VGND=vss}
T {phase_inv n=4, the kit's inv_4 finger for finger: about 40 fF of switch gates with 10-90 % edges under 0.3 ns} 400 1432 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 1410 0 1 {name=l27 sig_type=std_logic lab=dump_b}
T {dump: true inv_1 > inv_4, complement inv_1 > inv_2 > inv_4} 720 1350 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 0 1540 0 0 {name=l28 sig_type=std_logic lab=r_hold}
C {phase_inv.sym} 40 1540 0 0 {name=xhold_t1 n=1 VPWR=vdd VGND=vss}
T {phase_inv n=1, the kit's inv_1: loaded by the inv_4, which slows it to the delay of two complement stages} 0 1562 0 0 0.15 0.15 {}
N 80 1540 200 1540 {lab=hold_true1}
C {phase_inv.sym} 240 1540 0 0 {name=xhold_t2 n=4 VPWR=vdd VGND=vss}
T {phase_inv n=4, the kit's inv_4 finger for finger: about 20 fF of switch gates with 10-90 % edges under 0.3 ns} 200 1562 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 1540 0 1 {name=l29 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l30 sig_type=std_logic lab=r_hold}
C {phase_inv.sym} 40 1630 0 0 {name=xhold_c1 n=1 VPWR=vdd VGND=vss}
T {phase_inv n=1, the kit's inv_1: same input load as the true side} 0 1652 0 0 0.15 0.15 {}
N 80 1630 200 1630 {lab=hold_comp1}
C {phase_inv.sym} 240 1630 0 0 {name=xhold_c2 n=2 VPWR=vdd VGND=vss}
T {phase_inv n=2, the kit's inv_2 finger for finger: matches the complement delay to the true side} 200 1652 0 0 0.15 0.15 {}
N 280 1630 400 1630 {lab=hold_comp2}
C {phase_inv.sym} 440 1630 0 0 {name=xhold_c3 n=4 VPWR=vdd VGND=vss}
T {phase_inv n=4, the kit's inv_4 finger for finger: about 20 fF of switch gates with 10-90 % edges under 0.3 ns} 400 1652 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 1630 0 1 {name=l31 sig_type=std_logic lab=hold_b}
T {hold: true inv_1 > inv_4, complement inv_1 > inv_2 > inv_4} 720 1570 0 0 0.25 0.25 {}
T {The switch-gate loads are estimates and belong in the testbench, not in this block.} -400 -500 0 0 0.3 0.3 {}
