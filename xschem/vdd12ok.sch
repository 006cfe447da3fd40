v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p1 lab=safe_b}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vdd12}
C {iopin.sym} -400 60 0 0 {name=p3 lab=vdd33}
C {iopin.sym} -400 90 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=m_sense
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W/L 0.3u/10u: trips near VDD12 0.7 V} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=m_load_1
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vdd33}
T {diode on top: cuts the current once VDD12 is up; L 10u keeps the model quasi-static} 360 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=m_load_2
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vdd33}
T {W/L 0.3u/10u, 12 gated by VDD12: under 20 nA at ff_hot} 780 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=m_load_3
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=stack3}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vdd33}
T {W/L 0.3u/10u, 12 gated by VDD12: under 20 nA at ff_hot} 1200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=m_load_4
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=stack3}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=stack4}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=vdd33}
T {W/L 0.3u/10u, 12 gated by VDD12: under 20 nA at ff_hot} 1620 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=m_load_5
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 sig_type=std_logic lab=stack4}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 2120 30 0 1 {name=l23 sig_type=std_logic lab=stack5}
C {lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=vdd33}
T {W/L 0.3u/10u, 12 gated by VDD12: under 20 nA at ff_hot} 2040 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=m_load_6
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=stack5}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 20 290 0 1 {name=l27 sig_type=std_logic lab=stack6}
C {lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=vdd33}
T {W/L 0.3u/10u, 12 gated by VDD12: under 20 nA at ff_hot} -60 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=m_load_7
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l29 sig_type=std_logic lab=stack6}
C {lab_pin.sym} 400 260 0 0 {name=l30 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 440 290 0 1 {name=l31 sig_type=std_logic lab=stack7}
C {lab_pin.sym} 440 260 0 1 {name=l32 sig_type=std_logic lab=vdd33}
T {W/L 0.3u/10u, 12 gated by VDD12: under 20 nA at ff_hot} 360 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 260 0 0 {name=m_load_8
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l33 sig_type=std_logic lab=stack7}
C {lab_pin.sym} 820 260 0 0 {name=l34 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 860 290 0 1 {name=l35 sig_type=std_logic lab=stack8}
C {lab_pin.sym} 860 260 0 1 {name=l36 sig_type=std_logic lab=vdd33}
T {W/L 0.3u/10u, 12 gated by VDD12: under 20 nA at ff_hot} 780 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 260 0 0 {name=m_load_9
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l37 sig_type=std_logic lab=stack8}
C {lab_pin.sym} 1240 260 0 0 {name=l38 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1280 290 0 1 {name=l39 sig_type=std_logic lab=stack9}
C {lab_pin.sym} 1280 260 0 1 {name=l40 sig_type=std_logic lab=vdd33}
T {W/L 0.3u/10u, 12 gated by VDD12: under 20 nA at ff_hot} 1200 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 260 0 0 {name=m_load_10
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l41 sig_type=std_logic lab=stack9}
C {lab_pin.sym} 1660 260 0 0 {name=l42 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1700 290 0 1 {name=l43 sig_type=std_logic lab=stack10}
C {lab_pin.sym} 1700 260 0 1 {name=l44 sig_type=std_logic lab=vdd33}
T {W/L 0.3u/10u, 12 gated by VDD12: under 20 nA at ff_hot} 1620 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 260 0 0 {name=m_load_11
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l45 sig_type=std_logic lab=stack10}
C {lab_pin.sym} 2080 260 0 0 {name=l46 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 2120 290 0 1 {name=l47 sig_type=std_logic lab=stack11}
C {lab_pin.sym} 2120 260 0 1 {name=l48 sig_type=std_logic lab=vdd33}
T {W/L 0.3u/10u, 12 gated by VDD12: under 20 nA at ff_hot} 2040 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=m_load_12
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 sig_type=std_logic lab=stack11}
C {lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 20 550 0 1 {name=l51 sig_type=std_logic lab=stack12}
C {lab_pin.sym} 20 520 0 1 {name=l52 sig_type=std_logic lab=vdd33}
T {W/L 0.3u/10u, 12 gated by VDD12: under 20 nA at ff_hot} -60 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 520 0 0 {name=m_load_13
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l53 sig_type=std_logic lab=stack12}
C {lab_pin.sym} 400 520 0 0 {name=l54 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 440 550 0 1 {name=l55 sig_type=std_logic lab=sense}
C {lab_pin.sym} 440 520 0 1 {name=l56 sig_type=std_logic lab=vdd33}
T {W/L 0.3u/10u, 12 gated by VDD12: under 20 nA at ff_hot} 360 570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 520 0 0 {name=c_track
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X}
C {lab_pin.sym} 840 490 0 1 {name=l57 sig_type=std_logic lab=sense}
C {lab_pin.sym} 840 550 0 1 {name=l58 sig_type=std_logic lab=vdd33}
T {6u x 6u, 54 fF: sense follows a fast VDD33 ramp} 780 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 520 0 0 {name=m_inv1_p
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l59 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1240 520 0 0 {name=l60 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1280 550 0 1 {name=l61 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 1280 520 0 1 {name=l62 sig_type=std_logic lab=vdd33}
T {L 2u: slow sense node, limits crossover} 1200 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 520 0 0 {name=m_inv1_n
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l63 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 1660 520 0 0 {name=l64 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1700 550 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 520 0 1 {name=l66 sig_type=std_logic lab=vss}
T {L 2u: slow sense node, limits crossover} 1620 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 520 0 0 {name=m_inv2_p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l67 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 2080 520 0 0 {name=l68 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 2120 550 0 1 {name=l69 sig_type=std_logic lab=unsafe}
C {lab_pin.sym} 2120 520 0 1 {name=l70 sig_type=std_logic lab=vdd33}
T {W 1u: buffer} 2040 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=m_inv2_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l71 sig_type=std_logic lab=unsafe}
C {lab_pin.sym} -20 780 0 0 {name=l72 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 20 810 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l74 sig_type=std_logic lab=vss}
T {W 0.5u: buffer} -60 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 780 0 0 {name=m_inv3_p
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l75 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 400 780 0 0 {name=l76 sig_type=std_logic lab=unsafe}
C {lab_pin.sym} 440 810 0 1 {name=l77 sig_type=std_logic lab=safe_b}
C {lab_pin.sym} 440 780 0 1 {name=l78 sig_type=std_logic lab=vdd33}
T {W 4u: drives four lsdrv and 40 fF} 360 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 780 0 0 {name=m_inv3_n
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l79 sig_type=std_logic lab=safe_b}
C {lab_pin.sym} 820 780 0 0 {name=l80 sig_type=std_logic lab=unsafe}
C {lab_pin.sym} 860 810 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 780 0 1 {name=l82 sig_type=std_logic lab=vss}
T {W 2u: drives four lsdrv and 40 fF} 780 830 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 780 0 0 {name=c_hold
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X}
C {lab_pin.sym} 1260 750 0 1 {name=l83 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 1260 810 0 1 {name=l84 sig_type=std_logic lab=vss}
T {6u x 6u, 54 fF: holds sense_b low while VDD33 ramps} 1200 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=m_cap_1
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l85 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} -20 1040 0 0 {name=l86 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 20 1070 0 1 {name=l87 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 20 1040 0 1 {name=l88 sig_type=std_logic lab=vdd33}
T {W/L 2u/1u, about 9 fF: gives stack1 a capacitance of its own} -60 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1040 0 0 {name=m_cap_2
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l89 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 400 1040 0 0 {name=l90 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 440 1070 0 1 {name=l91 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 440 1040 0 1 {name=l92 sig_type=std_logic lab=vdd33}
T {W/L 2u/1u, about 9 fF: gives stack2 a capacitance of its own} 360 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1040 0 0 {name=m_cap_3
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l93 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 820 1040 0 0 {name=l94 sig_type=std_logic lab=stack3}
C {lab_pin.sym} 860 1070 0 1 {name=l95 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 860 1040 0 1 {name=l96 sig_type=std_logic lab=vdd33}
T {W/L 2u/1u, about 9 fF: gives stack3 a capacitance of its own} 780 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1040 0 0 {name=m_cap_4
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=l97 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1240 1040 0 0 {name=l98 sig_type=std_logic lab=stack4}
C {lab_pin.sym} 1280 1070 0 1 {name=l99 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1280 1040 0 1 {name=l100 sig_type=std_logic lab=vdd33}
T {W/L 2u/1u, about 9 fF: gives stack4 a capacitance of its own} 1200 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1040 0 0 {name=m_cap_5
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 1 {name=l101 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1660 1040 0 0 {name=l102 sig_type=std_logic lab=stack5}
C {lab_pin.sym} 1700 1070 0 1 {name=l103 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1700 1040 0 1 {name=l104 sig_type=std_logic lab=vdd33}
T {W/L 2u/1u, about 9 fF: gives stack5 a capacitance of its own} 1620 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1040 0 0 {name=m_cap_6
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 1 {name=l105 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 2080 1040 0 0 {name=l106 sig_type=std_logic lab=stack6}
C {lab_pin.sym} 2120 1070 0 1 {name=l107 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 2120 1040 0 1 {name=l108 sig_type=std_logic lab=vdd33}
T {W/L 2u/1u, about 9 fF: gives stack6 a capacitance of its own} 2040 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=m_cap_7
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l109 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} -20 1300 0 0 {name=l110 sig_type=std_logic lab=stack7}
C {lab_pin.sym} 20 1330 0 1 {name=l111 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 20 1300 0 1 {name=l112 sig_type=std_logic lab=vdd33}
T {W/L 2u/1u, about 9 fF: gives stack7 a capacitance of its own} -60 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1300 0 0 {name=m_cap_8
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 1270 0 1 {name=l113 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 400 1300 0 0 {name=l114 sig_type=std_logic lab=stack8}
C {lab_pin.sym} 440 1330 0 1 {name=l115 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 440 1300 0 1 {name=l116 sig_type=std_logic lab=vdd33}
T {W/L 2u/1u, about 9 fF: gives stack8 a capacitance of its own} 360 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1300 0 0 {name=m_cap_9
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=l117 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 820 1300 0 0 {name=l118 sig_type=std_logic lab=stack9}
C {lab_pin.sym} 860 1330 0 1 {name=l119 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 860 1300 0 1 {name=l120 sig_type=std_logic lab=vdd33}
T {W/L 2u/1u, about 9 fF: gives stack9 a capacitance of its own} 780 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1300 0 0 {name=m_cap_10
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 1 {name=l121 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1240 1300 0 0 {name=l122 sig_type=std_logic lab=stack10}
C {lab_pin.sym} 1280 1330 0 1 {name=l123 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1280 1300 0 1 {name=l124 sig_type=std_logic lab=vdd33}
T {W/L 2u/1u, about 9 fF: gives stack10 a capacitance of its own} 1200 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1300 0 0 {name=m_cap_11
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 1 {name=l125 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1660 1300 0 0 {name=l126 sig_type=std_logic lab=stack11}
C {lab_pin.sym} 1700 1330 0 1 {name=l127 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1700 1300 0 1 {name=l128 sig_type=std_logic lab=vdd33}
T {W/L 2u/1u, about 9 fF: gives stack11 a capacitance of its own} 1620 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1300 0 0 {name=m_cap_12
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=l129 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 2080 1300 0 0 {name=l130 sig_type=std_logic lab=stack12}
C {lab_pin.sym} 2120 1330 0 1 {name=l131 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 2120 1300 0 1 {name=l132 sig_type=std_logic lab=vdd33}
T {W/L 2u/1u, about 9 fF: gives stack12 a capacitance of its own} 2040 1350 0 0 0.15 0.15 {}
