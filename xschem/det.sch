v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 30 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 60 0 0 {name=p3 lab=en}
C {opin.sym} -400 90 0 0 {name=p4 lab=ready}
C {iopin.sym} -400 120 0 0 {name=p5 lab=vdd33}
C {iopin.sym} -400 150 0 0 {name=p6 lab=vdd12}
C {iopin.sym} -400 180 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=m_en_p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd33}
T {W 1u: local enable inverter} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 0 0 0 {name=m_en_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l5 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 400 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {W 0.5u: local enable inverter} 320 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 0 0 0 {name=m_ref_p1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l9 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 740 0 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 780 30 0 1 {name=l11 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 780 0 0 1 {name=l12 sig_type=std_logic lab=vdd33}
T {W/L 2u/2u: reference mirror} 700 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 0 0 0 {name=m_ref_p2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 1 {name=l13 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1120 0 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1160 30 0 1 {name=l15 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1160 0 0 1 {name=l16 sig_type=std_logic lab=vdd33}
T {W/L 2u/2u: reference mirror} 1080 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 0 0 0 {name=m_ref_n1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l19 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1880 0 0 0 {name=l20 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1920 30 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {W/L 2u/2u: unit of the beta multiplier} 1840 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 0 0 0 {name=m_ref_n2
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 1 {name=l23 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2260 0 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2300 30 0 1 {name=l25 sig_type=std_logic lab=ref_s}
C {lab_pin.sym} 2300 0 0 1 {name=l26 sig_type=std_logic lab=vss}
T {W/L 8u/2u: K = 4} 2220 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2660 0 0 0 {name=r_ref_1
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2660 -30 0 1 {name=l27 sig_type=std_logic lab=ref_s}
C {lab_pin.sym} 2660 30 0 1 {name=l28 sig_type=std_logic lab=rr1}
T {unit 10.4k, 16 in series: 0.4 uA} 2600 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=r_ref_2
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 230 0 1 {name=l29 sig_type=std_logic lab=rr1}
C {lab_pin.sym} 0 290 0 1 {name=l30 sig_type=std_logic lab=rr2}
T {unit 10.4k, 16 in series: 0.4 uA} -60 310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 380 260 0 0 {name=r_ref_3
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 230 0 1 {name=l31 sig_type=std_logic lab=rr2}
C {lab_pin.sym} 380 290 0 1 {name=l32 sig_type=std_logic lab=rr3}
T {unit 10.4k, 16 in series: 0.4 uA} 320 310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 760 260 0 0 {name=r_ref_4
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 760 230 0 1 {name=l33 sig_type=std_logic lab=rr3}
C {lab_pin.sym} 760 290 0 1 {name=l34 sig_type=std_logic lab=rr4}
T {unit 10.4k, 16 in series: 0.4 uA} 700 310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1140 260 0 0 {name=r_ref_5
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1140 230 0 1 {name=l35 sig_type=std_logic lab=rr4}
C {lab_pin.sym} 1140 290 0 1 {name=l36 sig_type=std_logic lab=rr5}
T {unit 10.4k, 16 in series: 0.4 uA} 1080 310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1520 260 0 0 {name=r_ref_6
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1520 230 0 1 {name=l37 sig_type=std_logic lab=rr5}
C {lab_pin.sym} 1520 290 0 1 {name=l38 sig_type=std_logic lab=rr6}
T {unit 10.4k, 16 in series: 0.4 uA} 1460 310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1900 260 0 0 {name=r_ref_7
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1900 230 0 1 {name=l39 sig_type=std_logic lab=rr6}
C {lab_pin.sym} 1900 290 0 1 {name=l40 sig_type=std_logic lab=rr7}
T {unit 10.4k, 16 in series: 0.4 uA} 1840 310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2280 260 0 0 {name=r_ref_8
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2280 230 0 1 {name=l41 sig_type=std_logic lab=rr7}
C {lab_pin.sym} 2280 290 0 1 {name=l42 sig_type=std_logic lab=rr8}
T {unit 10.4k, 16 in series: 0.4 uA} 2220 310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2660 260 0 0 {name=r_ref_9
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2660 230 0 1 {name=l43 sig_type=std_logic lab=rr8}
C {lab_pin.sym} 2660 290 0 1 {name=l44 sig_type=std_logic lab=rr9}
T {unit 10.4k, 16 in series: 0.4 uA} 2600 310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=r_ref_10
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 490 0 1 {name=l45 sig_type=std_logic lab=rr9}
C {lab_pin.sym} 0 550 0 1 {name=l46 sig_type=std_logic lab=rr10}
T {unit 10.4k, 16 in series: 0.4 uA} -60 570 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 380 520 0 0 {name=r_ref_11
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 380 490 0 1 {name=l47 sig_type=std_logic lab=rr10}
C {lab_pin.sym} 380 550 0 1 {name=l48 sig_type=std_logic lab=rr11}
T {unit 10.4k, 16 in series: 0.4 uA} 320 570 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 760 520 0 0 {name=r_ref_12
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 760 490 0 1 {name=l49 sig_type=std_logic lab=rr11}
C {lab_pin.sym} 760 550 0 1 {name=l50 sig_type=std_logic lab=rr12}
T {unit 10.4k, 16 in series: 0.4 uA} 700 570 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1140 520 0 0 {name=r_ref_13
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1140 490 0 1 {name=l51 sig_type=std_logic lab=rr12}
C {lab_pin.sym} 1140 550 0 1 {name=l52 sig_type=std_logic lab=rr13}
T {unit 10.4k, 16 in series: 0.4 uA} 1080 570 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1520 520 0 0 {name=r_ref_14
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1520 490 0 1 {name=l53 sig_type=std_logic lab=rr13}
C {lab_pin.sym} 1520 550 0 1 {name=l54 sig_type=std_logic lab=rr14}
T {unit 10.4k, 16 in series: 0.4 uA} 1460 570 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1900 520 0 0 {name=r_ref_15
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1900 490 0 1 {name=l55 sig_type=std_logic lab=rr14}
C {lab_pin.sym} 1900 550 0 1 {name=l56 sig_type=std_logic lab=rr15}
T {unit 10.4k, 16 in series: 0.4 uA} 1840 570 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2280 520 0 0 {name=r_ref_16
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2280 490 0 1 {name=l57 sig_type=std_logic lab=rr15}
C {lab_pin.sym} 2280 550 0 1 {name=l58 sig_type=std_logic lab=vss}
T {unit 10.4k, 16 in series: 0.4 uA} 2220 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 520 0 0 {name=m_ref_off
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2680 490 0 1 {name=l59 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 2640 520 0 0 {name=l60 sig_type=std_logic lab=en}
C {lab_pin.sym} 2680 550 0 1 {name=l61 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2680 520 0 1 {name=l62 sig_type=std_logic lab=vdd33}
T {W 0.5u: mirror off when disabled} 2600 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=m_ref_clr
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l63 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 780 0 0 {name=l64 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 810 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l66 sig_type=std_logic lab=vss}
T {W 0.5u: vbn to 0 when disabled} -60 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 780 0 0 {name=m_start_p1
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 400 750 0 1 {name=l67 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 360 780 0 0 {name=l68 sig_type=std_logic lab=kick_1}
C {lab_pin.sym} 400 810 0 1 {name=l69 sig_type=std_logic lab=kick_1}
C {lab_pin.sym} 400 780 0 1 {name=l70 sig_type=std_logic lab=vdd33}
T {diode, W/L 0.3u/10u: limits the pull-up current} 320 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 780 0 0 {name=m_start_p2
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 780 750 0 1 {name=l71 sig_type=std_logic lab=kick_1}
C {lab_pin.sym} 740 780 0 0 {name=l72 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 780 810 0 1 {name=l73 sig_type=std_logic lab=kick_2}
C {lab_pin.sym} 780 780 0 1 {name=l74 sig_type=std_logic lab=vdd33}
T {W/L 0.3u/10u: 0.1 to 0.26 uA pull-up with m_start_p1} 700 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 780 0 0 {name=m_start_p3
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1160 750 0 1 {name=l75 sig_type=std_logic lab=kick_2}
C {lab_pin.sym} 1120 780 0 0 {name=l76 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1160 810 0 1 {name=l77 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1160 780 0 1 {name=l78 sig_type=std_logic lab=vdd33}
T {W/L 0.3u/10u: 0.1 to 0.26 uA pull-up with m_start_p1} 1080 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 780 0 0 {name=m_start_sense
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1540 750 0 1 {name=l79 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1500 780 0 0 {name=l80 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1540 810 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 780 0 1 {name=l82 sig_type=std_logic lab=vss}
T {W/L 4u/2u: two units, beats the pull-up below half current} 1460 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 780 0 0 {name=m_start_clr
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1920 750 0 1 {name=l83 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1880 780 0 0 {name=l84 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1920 810 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 780 0 1 {name=l86 sig_type=std_logic lab=vss}
T {W 0.5u: no kick when disabled} 1840 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 780 0 0 {name=m_start_kick
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2300 750 0 1 {name=l87 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2260 780 0 0 {name=l88 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2300 810 0 1 {name=l89 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2300 780 0 1 {name=l90 sig_type=std_logic lab=vss}
T {W 1u: pulls vbp down, vbn up} 2220 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 780 0 0 {name=m_tail
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2680 750 0 1 {name=l91 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 2640 780 0 0 {name=l92 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2680 810 0 1 {name=l93 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2680 780 0 1 {name=l94 sig_type=std_logic lab=vdd33}
T {W/L 4u/2u: 2x reference, 0.8 uA tail} 2600 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=m_in_n
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l95 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 1040 0 0 {name=l96 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 1070 0 1 {name=l97 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 1040 0 1 {name=l98 sig_type=std_logic lab=tail}
T {W/L 4u/2u: low offset, weak inversion} -60 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 1040 0 0 {name=m_in_p
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 400 1010 0 1 {name=l99 sig_type=std_logic lab=tail}
C {lab_pin.sym} 360 1040 0 0 {name=l100 sig_type=std_logic lab=inp}
C {lab_pin.sym} 400 1070 0 1 {name=l101 sig_type=std_logic lab=o1}
C {lab_pin.sym} 400 1040 0 1 {name=l102 sig_type=std_logic lab=tail}
T {W/L 4u/2u: low offset, weak inversion} 320 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1040 0 0 {name=m_tail_clr
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 780 1010 0 1 {name=l103 sig_type=std_logic lab=tail}
C {lab_pin.sym} 740 1040 0 0 {name=l104 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 780 1070 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1040 0 1 {name=l106 sig_type=std_logic lab=vss}
T {W 0.5u: pair off when disabled} 700 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1040 0 0 {name=m_load_1
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1160 1010 0 1 {name=l107 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1120 1040 0 0 {name=l108 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1160 1070 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1040 0 1 {name=l110 sig_type=std_logic lab=vss}
T {W/L 1u/2u: mirror load} 1080 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 1040 0 0 {name=m_load_2
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1540 1010 0 1 {name=l111 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1500 1040 0 0 {name=l112 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1540 1070 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 1040 0 1 {name=l114 sig_type=std_logic lab=vss}
T {W/L 1u/2u: mirror load} 1460 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1040 0 0 {name=m_src
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1920 1010 0 1 {name=l115 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1880 1040 0 0 {name=l116 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1920 1070 0 1 {name=l117 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1920 1040 0 1 {name=l118 sig_type=std_logic lab=vdd33}
T {W/L 2u/2u: 0.4 uA second stage} 1840 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 1040 0 0 {name=m_gain
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2300 1010 0 1 {name=l119 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2260 1040 0 0 {name=l120 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2300 1070 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 1040 0 1 {name=l122 sig_type=std_logic lab=vss}
T {W 1u: sinks well over 0.4 uA} 2220 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 1040 0 0 {name=m_o2_clr
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2680 1010 0 1 {name=l123 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2640 1040 0 0 {name=l124 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2680 1070 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 1040 0 1 {name=l126 sig_type=std_logic lab=vss}
T {W 0.5u: o2 low when disabled} 2600 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=m_o2_hold
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l127 sig_type=std_logic lab=o2}
C {lab_pin.sym} -20 1300 0 0 {name=l128 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 1330 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l130 sig_type=std_logic lab=vss}
T {W 0.5u: o2 low until the delay ends} -60 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 1300 0 0 {name=m_delay_src
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 400 1270 0 1 {name=l131 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 360 1300 0 0 {name=l132 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 400 1330 0 1 {name=l133 sig_type=std_logic lab=delay}
C {lab_pin.sym} 400 1300 0 1 {name=l134 sig_type=std_logic lab=vdd33}
T {W/L 2u/2u: one reference unit charges c_delay} 320 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 760 1300 0 0 {name=c_delay
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {lab_pin.sym} 760 1270 0 1 {name=l135 sig_type=std_logic lab=delay}
C {lab_pin.sym} 760 1330 0 1 {name=l136 sig_type=std_logic lab=vss}
T {8u x 8u, 96 fF: 0.3 to 0.6 us with one reference unit} 700 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1300 0 0 {name=m_delay_kick
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1160 1270 0 1 {name=l137 sig_type=std_logic lab=delay}
C {lab_pin.sym} 1120 1300 0 0 {name=l138 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1160 1330 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1300 0 1 {name=l140 sig_type=std_logic lab=vss}
T {W 0.5u: restarts the delay while kick is high} 1080 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 1300 0 0 {name=m_delay_clr
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1540 1270 0 1 {name=l141 sig_type=std_logic lab=delay}
C {lab_pin.sym} 1500 1300 0 0 {name=l142 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1540 1330 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 1300 0 1 {name=l144 sig_type=std_logic lab=vss}
T {W 0.5u: delay cleared when disabled} 1460 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1300 0 0 {name=m_hold_p
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1920 1270 0 1 {name=l145 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1880 1300 0 0 {name=l146 sig_type=std_logic lab=delay}
C {lab_pin.sym} 1920 1330 0 1 {name=l147 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1920 1300 0 1 {name=l148 sig_type=std_logic lab=vdd33}
T {L 2u: slow input, limits crossover} 1840 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 1300 0 0 {name=m_hold_n
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2300 1270 0 1 {name=l149 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2260 1300 0 0 {name=l150 sig_type=std_logic lab=delay}
C {lab_pin.sym} 2300 1330 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 1300 0 1 {name=l152 sig_type=std_logic lab=vss}
T {L 2u: slow input, limits crossover} 2220 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 1300 0 0 {name=m_o2_inv_p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2680 1270 0 1 {name=l153 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 2640 1300 0 0 {name=l154 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2680 1330 0 1 {name=l155 sig_type=std_logic lab=o2_b}
C {lab_pin.sym} 2680 1300 0 1 {name=l156 sig_type=std_logic lab=vdd33}
T {W 1u: complement for the level-down} 2600 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=m_o2_inv_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l157 sig_type=std_logic lab=o2_b}
C {lab_pin.sym} -20 1560 0 0 {name=l158 sig_type=std_logic lab=o2}
C {lab_pin.sym} 20 1590 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l160 sig_type=std_logic lab=vss}
T {W 0.5u: complement for the level-down} -60 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 1560 0 0 {name=m_o2_buf_p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 400 1530 0 1 {name=l161 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 360 1560 0 0 {name=l162 sig_type=std_logic lab=o2_b}
C {lab_pin.sym} 400 1590 0 1 {name=l163 sig_type=std_logic lab=o2_bb}
C {lab_pin.sym} 400 1560 0 1 {name=l164 sig_type=std_logic lab=vdd33}
T {W 1u: sharp true edge for the level-down} 320 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1560 0 0 {name=m_o2_buf_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 780 1530 0 1 {name=l165 sig_type=std_logic lab=o2_bb}
C {lab_pin.sym} 740 1560 0 0 {name=l166 sig_type=std_logic lab=o2_b}
C {lab_pin.sym} 780 1590 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1560 0 1 {name=l168 sig_type=std_logic lab=vss}
T {W 0.5u: sharp true edge for the level-down} 700 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1560 0 0 {name=m_down_1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1160 1530 0 1 {name=l169 sig_type=std_logic lab=la}
C {lab_pin.sym} 1120 1560 0 0 {name=l170 sig_type=std_logic lab=o2_bb}
C {lab_pin.sym} 1160 1590 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1560 0 1 {name=l172 sig_type=std_logic lab=vss}
T {W 1u: 3.3 V gate beats the lv pmos} 1080 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 1560 0 0 {name=m_down_2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1540 1530 0 1 {name=l173 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1500 1560 0 0 {name=l174 sig_type=std_logic lab=o2_b}
C {lab_pin.sym} 1540 1590 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 1560 0 1 {name=l176 sig_type=std_logic lab=vss}
T {W 1u: 3.3 V gate beats the lv pmos} 1460 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1560 0 0 {name=m_latch_1
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1920 1530 0 1 {name=l177 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1880 1560 0 0 {name=l178 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1920 1590 0 1 {name=l179 sig_type=std_logic lab=la}
C {lab_pin.sym} 1920 1560 0 1 {name=l180 sig_type=std_logic lab=vdd12}
T {W/L 0.3u/0.5u: weak latch} 1840 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1560 0 0 {name=m_latch_2
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2300 1530 0 1 {name=l181 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 2260 1560 0 0 {name=l182 sig_type=std_logic lab=la}
C {lab_pin.sym} 2300 1590 0 1 {name=l183 sig_type=std_logic lab=lb}
C {lab_pin.sym} 2300 1560 0 1 {name=l184 sig_type=std_logic lab=vdd12}
T {W/L 0.3u/0.5u: weak latch} 2220 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 1560 0 0 {name=m_ready_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2680 1530 0 1 {name=l185 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 2640 1560 0 0 {name=l186 sig_type=std_logic lab=la}
C {lab_pin.sym} 2680 1590 0 1 {name=l187 sig_type=std_logic lab=ready}
C {lab_pin.sym} 2680 1560 0 1 {name=l188 sig_type=std_logic lab=vdd12}
T {W 1u: output buffer} 2600 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=m_ready_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l189 sig_type=std_logic lab=ready}
C {lab_pin.sym} -20 1820 0 0 {name=l190 sig_type=std_logic lab=la}
C {lab_pin.sym} 20 1850 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1820 0 1 {name=l192 sig_type=std_logic lab=vss}
T {W 0.5u: output buffer} -60 1870 0 0 0.15 0.15 {}
