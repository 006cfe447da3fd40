v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 30 0 0 {name=p1 lab=ant_n}
C {iopin.sym} -400 60 0 0 {name=p2 lab=vb}
C {iopin.sym} -400 90 0 0 {name=p3 lab=vss}
C {sg13g2_pr/inductor.sym} 0 0 0 0 {name=l_ant
m=1
device=inductor
spiceprefix=X
w=14e-6
s=2.1e-6
d=190e-6
nr_r=3}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=ant_n}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=cold}
C {lab_pin.sym} 30 30 0 1 {name=l3 sig_type=std_logic lab=vss}
T {w 14u, 3 turns, d 190u: 3.5 nH, Q 14 at 2.44 GHz, tuned at ss_hot on the extracted core} -60 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=c_cold
model=cap_cmim
w=82e-6
l=82e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l4 sig_type=std_logic lab=cold}
C {lab_pin.sym} 300 30 0 0 {name=l5 sig_type=std_logic lab=vss}
T {82u square, 10 pF: decouples the cold end} 240 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 550 0 0 0 {name=r_feed_cold
w=0.5e-6
l=6.66e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 550 -30 0 0 {name=l6 sig_type=std_logic lab=vb}
C {lab_pin.sym} 550 30 0 0 {name=l7 sig_type=std_logic lab=cold}
T {20k: biases the cold end} 490 45 0 0 0.15 0.15 {}
