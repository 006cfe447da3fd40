v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en_b}
C {ipin.sym} -400 30 0 0 {name=p2 lab=pre_b}
C {iopin.sym} -400 60 0 0 {name=p3 lab=vb}
C {opin.sym} -400 90 0 0 {name=p4 lab=v90}
C {iopin.sym} -400 120 0 0 {name=p5 lab=vdd33}
C {iopin.sym} -400 150 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=m_head
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=top}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd33}
T {W 1u: 1/20 of m_pre_head, same share of the string} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=r_main_1
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l5 sig_type=std_logic lab=top}
C {lab_pin.sym} 300 30 0 1 {name=l6 sig_type=std_logic lab=s1}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} 240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=r_main_2
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l7 sig_type=std_logic lab=s1}
C {lab_pin.sym} 600 30 0 1 {name=l8 sig_type=std_logic lab=s2}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} 540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=r_main_3
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l9 sig_type=std_logic lab=s2}
C {lab_pin.sym} 900 30 0 1 {name=l10 sig_type=std_logic lab=s3}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} 840 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=r_main_4
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l11 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1200 30 0 1 {name=l12 sig_type=std_logic lab=s4}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} 1140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=r_main_5
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l13 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1500 30 0 1 {name=l14 sig_type=std_logic lab=s5}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} 1440 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=r_main_6
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l15 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1800 30 0 1 {name=l16 sig_type=std_logic lab=s6}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} 1740 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=r_main_7
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l17 sig_type=std_logic lab=s6}
C {lab_pin.sym} 2100 30 0 1 {name=l18 sig_type=std_logic lab=s7}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} 2040 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=r_main_8
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2400 -30 0 1 {name=l19 sig_type=std_logic lab=s7}
C {lab_pin.sym} 2400 30 0 1 {name=l20 sig_type=std_logic lab=s8}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} 2340 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2700 0 0 0 {name=r_main_9
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2700 -30 0 1 {name=l21 sig_type=std_logic lab=s8}
C {lab_pin.sym} 2700 30 0 1 {name=l22 sig_type=std_logic lab=s9}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} 2640 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=r_main_10
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 230 0 1 {name=l23 sig_type=std_logic lab=s9}
C {lab_pin.sym} 0 290 0 1 {name=l24 sig_type=std_logic lab=s10}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} -60 310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 260 0 0 {name=r_main_11
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 230 0 1 {name=l25 sig_type=std_logic lab=s10}
C {lab_pin.sym} 300 290 0 1 {name=l26 sig_type=std_logic lab=s11}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} 240 310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 260 0 0 {name=r_main_12
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 230 0 1 {name=l27 sig_type=std_logic lab=s11}
C {lab_pin.sym} 600 290 0 1 {name=l28 sig_type=std_logic lab=s12}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} 540 310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 260 0 0 {name=r_main_13
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 230 0 1 {name=l29 sig_type=std_logic lab=s12}
C {lab_pin.sym} 900 290 0 1 {name=l30 sig_type=std_logic lab=s13}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} 840 310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 260 0 0 {name=r_main_14
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 230 0 1 {name=l31 sig_type=std_logic lab=s13}
C {lab_pin.sym} 1200 290 0 1 {name=l32 sig_type=std_logic lab=s14}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} 1140 310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=r_main_15
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 230 0 1 {name=l33 sig_type=std_logic lab=s14}
C {lab_pin.sym} 1500 290 0 1 {name=l34 sig_type=std_logic lab=s15}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} 1440 310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 260 0 0 {name=r_main_16
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 230 0 1 {name=l35 sig_type=std_logic lab=s15}
C {lab_pin.sym} 1800 290 0 1 {name=l36 sig_type=std_logic lab=s16}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} 1740 310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 260 0 0 {name=r_main_17
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2100 230 0 1 {name=l37 sig_type=std_logic lab=s16}
C {lab_pin.sym} 2100 290 0 1 {name=l38 sig_type=std_logic lab=s17}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} 2040 310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 260 0 0 {name=r_main_18
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2400 230 0 1 {name=l39 sig_type=std_logic lab=s17}
C {lab_pin.sym} 2400 290 0 1 {name=l40 sig_type=std_logic lab=s18}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} 2340 310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2700 260 0 0 {name=r_main_19
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2700 230 0 1 {name=l41 sig_type=std_logic lab=s18}
C {lab_pin.sym} 2700 290 0 1 {name=l42 sig_type=std_logic lab=s19}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} 2640 310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=r_main_20
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 490 0 1 {name=l43 sig_type=std_logic lab=s19}
C {lab_pin.sym} 0 550 0 1 {name=l44 sig_type=std_logic lab=tap}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} -60 570 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 520 0 0 {name=r_main_21
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 490 0 1 {name=l45 sig_type=std_logic lab=tap}
C {lab_pin.sym} 300 550 0 1 {name=l46 sig_type=std_logic lab=v90}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} 240 570 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 520 0 0 {name=r_main_22
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 490 0 1 {name=l47 sig_type=std_logic lab=v90}
C {lab_pin.sym} 600 550 0 1 {name=l48 sig_type=std_logic lab=s22}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} 540 570 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 520 0 0 {name=r_main_23
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 490 0 1 {name=l49 sig_type=std_logic lab=s22}
C {lab_pin.sym} 900 550 0 1 {name=l50 sig_type=std_logic lab=s23}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} 840 570 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 520 0 0 {name=r_main_24
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 490 0 1 {name=l51 sig_type=std_logic lab=s23}
C {lab_pin.sym} 1200 550 0 1 {name=l52 sig_type=std_logic lab=s24}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} 1140 570 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 520 0 0 {name=r_main_25
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 490 0 1 {name=l53 sig_type=std_logic lab=s24}
C {lab_pin.sym} 1500 550 0 1 {name=l54 sig_type=std_logic lab=s25}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} 1440 570 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 520 0 0 {name=r_main_26
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 490 0 1 {name=l55 sig_type=std_logic lab=s25}
C {lab_pin.sym} 1800 550 0 1 {name=l56 sig_type=std_logic lab=s26}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} 1740 570 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 520 0 0 {name=r_main_27
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2100 490 0 1 {name=l57 sig_type=std_logic lab=s26}
C {lab_pin.sym} 2100 550 0 1 {name=l58 sig_type=std_logic lab=s27}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} 2040 570 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 520 0 0 {name=r_main_28
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2400 490 0 1 {name=l59 sig_type=std_logic lab=s27}
C {lab_pin.sym} 2400 550 0 1 {name=l60 sig_type=std_logic lab=s28}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} 2340 570 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2700 520 0 0 {name=r_main_29
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2700 490 0 1 {name=l61 sig_type=std_logic lab=s28}
C {lab_pin.sym} 2700 550 0 1 {name=l62 sig_type=std_logic lab=s29}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} 2640 570 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=r_main_30
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 750 0 1 {name=l63 sig_type=std_logic lab=s29}
C {lab_pin.sym} 0 810 0 1 {name=l64 sig_type=std_logic lab=vss}
T {unit 10.4k: 30 in the string, 10.4 uA at 3.3 V} -60 830 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 780 0 0 {name=r_series_1
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 750 0 1 {name=l65 sig_type=std_logic lab=tap}
C {lab_pin.sym} 300 810 0 1 {name=l66 sig_type=std_logic lab=f1}
T {unit 10.4k: 20 in series, 3x the tap Thevenin} 240 830 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 780 0 0 {name=r_series_2
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 750 0 1 {name=l67 sig_type=std_logic lab=f1}
C {lab_pin.sym} 600 810 0 1 {name=l68 sig_type=std_logic lab=f2}
T {unit 10.4k: 20 in series, 3x the tap Thevenin} 540 830 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 780 0 0 {name=r_series_3
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 750 0 1 {name=l69 sig_type=std_logic lab=f2}
C {lab_pin.sym} 900 810 0 1 {name=l70 sig_type=std_logic lab=f3}
T {unit 10.4k: 20 in series, 3x the tap Thevenin} 840 830 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 780 0 0 {name=r_series_4
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 750 0 1 {name=l71 sig_type=std_logic lab=f3}
C {lab_pin.sym} 1200 810 0 1 {name=l72 sig_type=std_logic lab=f4}
T {unit 10.4k: 20 in series, 3x the tap Thevenin} 1140 830 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 780 0 0 {name=r_series_5
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 750 0 1 {name=l73 sig_type=std_logic lab=f4}
C {lab_pin.sym} 1500 810 0 1 {name=l74 sig_type=std_logic lab=f5}
T {unit 10.4k: 20 in series, 3x the tap Thevenin} 1440 830 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 780 0 0 {name=r_series_6
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 750 0 1 {name=l75 sig_type=std_logic lab=f5}
C {lab_pin.sym} 1800 810 0 1 {name=l76 sig_type=std_logic lab=f6}
T {unit 10.4k: 20 in series, 3x the tap Thevenin} 1740 830 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 780 0 0 {name=r_series_7
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2100 750 0 1 {name=l77 sig_type=std_logic lab=f6}
C {lab_pin.sym} 2100 810 0 1 {name=l78 sig_type=std_logic lab=f7}
T {unit 10.4k: 20 in series, 3x the tap Thevenin} 2040 830 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 780 0 0 {name=r_series_8
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2400 750 0 1 {name=l79 sig_type=std_logic lab=f7}
C {lab_pin.sym} 2400 810 0 1 {name=l80 sig_type=std_logic lab=f8}
T {unit 10.4k: 20 in series, 3x the tap Thevenin} 2340 830 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2700 780 0 0 {name=r_series_9
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2700 750 0 1 {name=l81 sig_type=std_logic lab=f8}
C {lab_pin.sym} 2700 810 0 1 {name=l82 sig_type=std_logic lab=f9}
T {unit 10.4k: 20 in series, 3x the tap Thevenin} 2640 830 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=r_series_10
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 1010 0 1 {name=l83 sig_type=std_logic lab=f9}
C {lab_pin.sym} 0 1070 0 1 {name=l84 sig_type=std_logic lab=f10}
T {unit 10.4k: 20 in series, 3x the tap Thevenin} -60 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 1040 0 0 {name=r_series_11
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 1010 0 1 {name=l85 sig_type=std_logic lab=f10}
C {lab_pin.sym} 300 1070 0 1 {name=l86 sig_type=std_logic lab=f11}
T {unit 10.4k: 20 in series, 3x the tap Thevenin} 240 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 1040 0 0 {name=r_series_12
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 1010 0 1 {name=l87 sig_type=std_logic lab=f11}
C {lab_pin.sym} 600 1070 0 1 {name=l88 sig_type=std_logic lab=f12}
T {unit 10.4k: 20 in series, 3x the tap Thevenin} 540 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 1040 0 0 {name=r_series_13
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 1010 0 1 {name=l89 sig_type=std_logic lab=f12}
C {lab_pin.sym} 900 1070 0 1 {name=l90 sig_type=std_logic lab=f13}
T {unit 10.4k: 20 in series, 3x the tap Thevenin} 840 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 1040 0 0 {name=r_series_14
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 1010 0 1 {name=l91 sig_type=std_logic lab=f13}
C {lab_pin.sym} 1200 1070 0 1 {name=l92 sig_type=std_logic lab=f14}
T {unit 10.4k: 20 in series, 3x the tap Thevenin} 1140 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 1040 0 0 {name=r_series_15
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 1010 0 1 {name=l93 sig_type=std_logic lab=f14}
C {lab_pin.sym} 1500 1070 0 1 {name=l94 sig_type=std_logic lab=f15}
T {unit 10.4k: 20 in series, 3x the tap Thevenin} 1440 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 1040 0 0 {name=r_series_16
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 1010 0 1 {name=l95 sig_type=std_logic lab=f15}
C {lab_pin.sym} 1800 1070 0 1 {name=l96 sig_type=std_logic lab=f16}
T {unit 10.4k: 20 in series, 3x the tap Thevenin} 1740 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 1040 0 0 {name=r_series_17
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2100 1010 0 1 {name=l97 sig_type=std_logic lab=f16}
C {lab_pin.sym} 2100 1070 0 1 {name=l98 sig_type=std_logic lab=f17}
T {unit 10.4k: 20 in series, 3x the tap Thevenin} 2040 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 1040 0 0 {name=r_series_18
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2400 1010 0 1 {name=l99 sig_type=std_logic lab=f17}
C {lab_pin.sym} 2400 1070 0 1 {name=l100 sig_type=std_logic lab=f18}
T {unit 10.4k: 20 in series, 3x the tap Thevenin} 2340 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2700 1040 0 0 {name=r_series_19
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2700 1010 0 1 {name=l101 sig_type=std_logic lab=f18}
C {lab_pin.sym} 2700 1070 0 1 {name=l102 sig_type=std_logic lab=f19}
T {unit 10.4k: 20 in series, 3x the tap Thevenin} 2640 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=r_series_20
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 1270 0 1 {name=l103 sig_type=std_logic lab=f19}
C {lab_pin.sym} 0 1330 0 1 {name=l104 sig_type=std_logic lab=vb}
T {unit 10.4k: 20 in series, 3x the tap Thevenin} -60 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 1300 0 0 {name=c_filter_1
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 1270 0 1 {name=l105 sig_type=std_logic lab=vb}
C {lab_pin.sym} 300 1330 0 1 {name=l106 sig_type=std_logic lab=vss}
T {60u x 60u, about 5.4 pF: filter on vb} 240 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 1300 0 0 {name=c_filter_2
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
C {lab_pin.sym} 600 1270 0 1 {name=l107 sig_type=std_logic lab=vb}
C {lab_pin.sym} 600 1330 0 1 {name=l108 sig_type=std_logic lab=vss}
T {60u x 60u, about 5.4 pF: filter on vb} 540 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1300 0 0 {name=m_pre_inv_p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l109 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 880 1300 0 0 {name=l110 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 920 1330 0 1 {name=l111 sig_type=std_logic lab=pre}
C {lab_pin.sym} 920 1300 0 1 {name=l112 sig_type=std_logic lab=vdd33}
T {W 1u: local inverter for the nmos switch} 840 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=m_pre_inv_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l113 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1180 1300 0 0 {name=l114 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 1220 1330 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1300 0 1 {name=l116 sig_type=std_logic lab=vss}
T {W 0.5u: local inverter} 1140 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1300 0 0 {name=m_pre_head
l=0.45u
w=60u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 1 {name=l117 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1480 1300 0 0 {name=l118 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 1520 1330 0 1 {name=l119 sig_type=std_logic lab=ptop}
C {lab_pin.sym} 1520 1300 0 1 {name=l120 sig_type=std_logic lab=vdd33}
T {W 60u: 60x m_head for the 60x lower string} 1440 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 1300 0 0 {name=r_pre_top_1
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 1270 0 1 {name=l121 sig_type=std_logic lab=ptop}
C {lab_pin.sym} 1800 1330 0 1 {name=l122 sig_type=std_logic lab=pm1}
T {unit 10.4k: six 2s over six 1s, Thevenin 1.2k} 1740 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 1300 0 0 {name=r_pre_top_2
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2100 1270 0 1 {name=l123 sig_type=std_logic lab=pm1}
C {lab_pin.sym} 2100 1330 0 1 {name=l124 sig_type=std_logic lab=ptap}
T {unit 10.4k: six 2s over six 1s, Thevenin 1.2k} 2040 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 1300 0 0 {name=r_pre_top_3
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2400 1270 0 1 {name=l125 sig_type=std_logic lab=ptop}
C {lab_pin.sym} 2400 1330 0 1 {name=l126 sig_type=std_logic lab=pm2}
T {unit 10.4k: six 2s over six 1s, Thevenin 1.2k} 2340 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2700 1300 0 0 {name=r_pre_top_4
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2700 1270 0 1 {name=l127 sig_type=std_logic lab=pm2}
C {lab_pin.sym} 2700 1330 0 1 {name=l128 sig_type=std_logic lab=ptap}
T {unit 10.4k: six 2s over six 1s, Thevenin 1.2k} 2640 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=r_pre_top_5
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 1530 0 1 {name=l129 sig_type=std_logic lab=ptop}
C {lab_pin.sym} 0 1590 0 1 {name=l130 sig_type=std_logic lab=pm3}
T {unit 10.4k: six 2s over six 1s, Thevenin 1.2k} -60 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 1560 0 0 {name=r_pre_top_6
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 1530 0 1 {name=l131 sig_type=std_logic lab=pm3}
C {lab_pin.sym} 300 1590 0 1 {name=l132 sig_type=std_logic lab=ptap}
T {unit 10.4k: six 2s over six 1s, Thevenin 1.2k} 240 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 1560 0 0 {name=r_pre_top_7
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 1530 0 1 {name=l133 sig_type=std_logic lab=ptop}
C {lab_pin.sym} 600 1590 0 1 {name=l134 sig_type=std_logic lab=pm4}
T {unit 10.4k: six 2s over six 1s, Thevenin 1.2k} 540 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 1560 0 0 {name=r_pre_top_8
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 1530 0 1 {name=l135 sig_type=std_logic lab=pm4}
C {lab_pin.sym} 900 1590 0 1 {name=l136 sig_type=std_logic lab=ptap}
T {unit 10.4k: six 2s over six 1s, Thevenin 1.2k} 840 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 1560 0 0 {name=r_pre_top_9
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 1530 0 1 {name=l137 sig_type=std_logic lab=ptop}
C {lab_pin.sym} 1200 1590 0 1 {name=l138 sig_type=std_logic lab=pm5}
T {unit 10.4k: six 2s over six 1s, Thevenin 1.2k} 1140 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 1560 0 0 {name=r_pre_top_10
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 1530 0 1 {name=l139 sig_type=std_logic lab=pm5}
C {lab_pin.sym} 1500 1590 0 1 {name=l140 sig_type=std_logic lab=ptap}
T {unit 10.4k: six 2s over six 1s, Thevenin 1.2k} 1440 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 1560 0 0 {name=r_pre_top_11
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 1530 0 1 {name=l141 sig_type=std_logic lab=ptop}
C {lab_pin.sym} 1800 1590 0 1 {name=l142 sig_type=std_logic lab=pm6}
T {unit 10.4k: six 2s over six 1s, Thevenin 1.2k} 1740 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 1560 0 0 {name=r_pre_top_12
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2100 1530 0 1 {name=l143 sig_type=std_logic lab=pm6}
C {lab_pin.sym} 2100 1590 0 1 {name=l144 sig_type=std_logic lab=ptap}
T {unit 10.4k: six 2s over six 1s, Thevenin 1.2k} 2040 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 1560 0 0 {name=r_pre_bottom_1
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2400 1530 0 1 {name=l145 sig_type=std_logic lab=ptap}
C {lab_pin.sym} 2400 1590 0 1 {name=l146 sig_type=std_logic lab=vss}
T {unit 10.4k: six 2s over six 1s, Thevenin 1.2k} 2340 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2700 1560 0 0 {name=r_pre_bottom_2
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2700 1530 0 1 {name=l147 sig_type=std_logic lab=ptap}
C {lab_pin.sym} 2700 1590 0 1 {name=l148 sig_type=std_logic lab=vss}
T {unit 10.4k: six 2s over six 1s, Thevenin 1.2k} 2640 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=r_pre_bottom_3
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 1790 0 1 {name=l149 sig_type=std_logic lab=ptap}
C {lab_pin.sym} 0 1850 0 1 {name=l150 sig_type=std_logic lab=vss}
T {unit 10.4k: six 2s over six 1s, Thevenin 1.2k} -60 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 1820 0 0 {name=r_pre_bottom_4
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 1790 0 1 {name=l151 sig_type=std_logic lab=ptap}
C {lab_pin.sym} 300 1850 0 1 {name=l152 sig_type=std_logic lab=vss}
T {unit 10.4k: six 2s over six 1s, Thevenin 1.2k} 240 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 1820 0 0 {name=r_pre_bottom_5
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 1790 0 1 {name=l153 sig_type=std_logic lab=ptap}
C {lab_pin.sym} 600 1850 0 1 {name=l154 sig_type=std_logic lab=vss}
T {unit 10.4k: six 2s over six 1s, Thevenin 1.2k} 540 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 1820 0 0 {name=r_pre_bottom_6
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 1790 0 1 {name=l155 sig_type=std_logic lab=ptap}
C {lab_pin.sym} 900 1850 0 1 {name=l156 sig_type=std_logic lab=vss}
T {unit 10.4k: six 2s over six 1s, Thevenin 1.2k} 840 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1820 0 0 {name=m_pre_sw
l=0.45u
w=40u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 1 {name=l157 sig_type=std_logic lab=ptap}
C {lab_pin.sym} 1180 1820 0 0 {name=l158 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1220 1850 0 1 {name=l159 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1220 1820 0 1 {name=l160 sig_type=std_logic lab=vss}
T {W 40u: about 100 ohm at 2 V drive} 1140 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2200 0 0 {name=m_sink_ref
l=1u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l401 sig_type=std_logic lab=s19}
C {lab_pin.sym} -20 2200 0 0 {name=l402 sig_type=std_logic lab=gsink}
C {lab_pin.sym} 20 2230 0 1 {name=l403 sig_type=std_logic lab=gsink}
C {lab_pin.sym} 20 2200 0 1 {name=l404 sig_type=std_logic lab=s19}
T {W/L 20u/1u: replica of m_sink, one unit above the tap} -60 2250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2200 0 0 {name=m_sink
l=1u
w=80u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 320 2170 0 1 {name=l405 sig_type=std_logic lab=vb}
C {lab_pin.sym} 280 2200 0 0 {name=l406 sig_type=std_logic lab=gsink}
C {lab_pin.sym} 320 2230 0 1 {name=l407 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2200 0 1 {name=l408 sig_type=std_logic lab=vb}
T {W/L 80u/1u: 4x the replica, onset 0.1 V above the tap, 4 uA 0.3 V above it at ss_hot} 240 2250 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 600 2200 0 0 {name=r_sink_ref_1
w=0.5u
l=200u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 2170 0 1 {name=l409 sig_type=std_logic lab=gsink}
C {lab_pin.sym} 600 2230 0 1 {name=l410 sig_type=std_logic lab=k1}
T {unit 200u, 12 in series: 7.7 Mohm, 65 nA} 540 2250 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 750 2200 0 0 {name=r_sink_ref_2
w=0.5u
l=200u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 750 2170 0 1 {name=l411 sig_type=std_logic lab=k1}
C {lab_pin.sym} 750 2230 0 1 {name=l412 sig_type=std_logic lab=k2}
C {sg13g2_pr/rhigh.sym} 900 2200 0 0 {name=r_sink_ref_3
w=0.5u
l=200u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 2170 0 1 {name=l413 sig_type=std_logic lab=k2}
C {lab_pin.sym} 900 2230 0 1 {name=l414 sig_type=std_logic lab=k3}
C {sg13g2_pr/rhigh.sym} 1050 2200 0 0 {name=r_sink_ref_4
w=0.5u
l=200u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1050 2170 0 1 {name=l415 sig_type=std_logic lab=k3}
C {lab_pin.sym} 1050 2230 0 1 {name=l416 sig_type=std_logic lab=k4}
C {sg13g2_pr/rhigh.sym} 1200 2200 0 0 {name=r_sink_ref_5
w=0.5u
l=200u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 2170 0 1 {name=l417 sig_type=std_logic lab=k4}
C {lab_pin.sym} 1200 2230 0 1 {name=l418 sig_type=std_logic lab=k5}
C {sg13g2_pr/rhigh.sym} 1350 2200 0 0 {name=r_sink_ref_6
w=0.5u
l=200u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1350 2170 0 1 {name=l419 sig_type=std_logic lab=k5}
C {lab_pin.sym} 1350 2230 0 1 {name=l420 sig_type=std_logic lab=k6}
C {sg13g2_pr/rhigh.sym} 1500 2200 0 0 {name=r_sink_ref_7
w=0.5u
l=200u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 2170 0 1 {name=l421 sig_type=std_logic lab=k6}
C {lab_pin.sym} 1500 2230 0 1 {name=l422 sig_type=std_logic lab=k7}
C {sg13g2_pr/rhigh.sym} 1650 2200 0 0 {name=r_sink_ref_8
w=0.5u
l=200u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1650 2170 0 1 {name=l423 sig_type=std_logic lab=k7}
C {lab_pin.sym} 1650 2230 0 1 {name=l424 sig_type=std_logic lab=k8}
C {sg13g2_pr/rhigh.sym} 1800 2200 0 0 {name=r_sink_ref_9
w=0.5u
l=200u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 2170 0 1 {name=l425 sig_type=std_logic lab=k8}
C {lab_pin.sym} 1800 2230 0 1 {name=l426 sig_type=std_logic lab=k9}
C {sg13g2_pr/rhigh.sym} 1950 2200 0 0 {name=r_sink_ref_10
w=0.5u
l=200u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1950 2170 0 1 {name=l427 sig_type=std_logic lab=k9}
C {lab_pin.sym} 1950 2230 0 1 {name=l428 sig_type=std_logic lab=k10}
C {sg13g2_pr/rhigh.sym} 2100 2200 0 0 {name=r_sink_ref_11
w=0.5u
l=200u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 2170 0 1 {name=l429 sig_type=std_logic lab=k10}
C {lab_pin.sym} 2100 2230 0 1 {name=l430 sig_type=std_logic lab=k11}
C {sg13g2_pr/rhigh.sym} 2250 2200 0 0 {name=r_sink_ref_12
w=0.5u
l=200u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2250 2170 0 1 {name=l431 sig_type=std_logic lab=k11}
C {lab_pin.sym} 2250 2230 0 1 {name=l432 sig_type=std_logic lab=vss}
