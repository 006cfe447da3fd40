v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {ipin.sym} -400 30 0 0 {name=p2 lab=safe_b}
C {opin.sym} -400 60 0 0 {name=p3 lab=out}
C {opin.sym} -400 90 0 0 {name=p4 lab=out_b}
C {iopin.sym} -400 120 0 0 {name=p5 lab=vdd12}
C {iopin.sym} -400 150 0 0 {name=p6 lab=vdd33}
C {iopin.sym} -400 180 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=m_in_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd12}
T {W 1u: input inverter, 2x the nmos} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=m_in_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {W 0.5u: one hv gate of load} 360 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=m_safe_p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=safe_b}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=safe}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vdd33}
T {W 1u: local safe inverter} 780 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=m_safe_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=safe}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=safe_b}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {W 0.5u: local safe inverter} 1200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=m_set
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=n1s}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {W 4u: pulls n1 down at VDD12 1.08 V, ss_cold} 1620 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=m_set_en
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 sig_type=std_logic lab=n1s}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=safe_b}
C {lab_pin.sym} 2120 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {W 4u: series gate, full VDD33 drive} 2040 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=m_reset
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=n2}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 20 290 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {W 4u: same as m_set} -60 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 260 0 0 {name=m_force
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l29 sig_type=std_logic lab=n2}
C {lab_pin.sym} 400 260 0 0 {name=l30 sig_type=std_logic lab=safe}
C {lab_pin.sym} 440 290 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 260 0 1 {name=l32 sig_type=std_logic lab=vss}
T {W 1u: safe state only, no race} 360 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 260 0 0 {name=m_latch_1
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l33 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 820 260 0 0 {name=l34 sig_type=std_logic lab=n2}
C {lab_pin.sym} 860 290 0 1 {name=l35 sig_type=std_logic lab=n1}
C {lab_pin.sym} 860 260 0 1 {name=l36 sig_type=std_logic lab=vdd33}
T {W/L 0.5u/1u: weak, lost to the nmos} 780 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 260 0 0 {name=m_latch_2
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l37 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1240 260 0 0 {name=l38 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1280 290 0 1 {name=l39 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1280 260 0 1 {name=l40 sig_type=std_logic lab=vdd33}
T {W/L 0.5u/1u: weak, lost to the nmos} 1200 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 260 0 0 {name=m_out_p
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l41 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1660 260 0 0 {name=l42 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1700 290 0 1 {name=l43 sig_type=std_logic lab=out}
C {lab_pin.sym} 1700 260 0 1 {name=l44 sig_type=std_logic lab=vdd33}
T {W 4u: about 1.5k, far below the 50k gate feed} 1620 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 260 0 0 {name=m_out_n
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l45 sig_type=std_logic lab=out}
C {lab_pin.sym} 2080 260 0 0 {name=l46 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2120 290 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 260 0 1 {name=l48 sig_type=std_logic lab=vss}
T {W 2u: about 1k pull-down} 2040 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=m_outb_p
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 550 0 1 {name=l51 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 20 520 0 1 {name=l52 sig_type=std_logic lab=vdd33}
T {W 4u: about 1.5k, far below the 50k gate feed} -60 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 520 0 0 {name=m_outb_n
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l53 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 400 520 0 0 {name=l54 sig_type=std_logic lab=n2}
C {lab_pin.sym} 440 550 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 520 0 1 {name=l56 sig_type=std_logic lab=vss}
T {W 2u: about 1k pull-down} 360 570 0 0 0.15 0.15 {}
