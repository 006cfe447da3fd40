v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 30 0 0 {name=p1 lab=ant}
C {iopin.sym} -400 60 0 0 {name=p2 lab=vss}
C {sg13g2_pr/inductor.sym} 0 0 0 0 {name=l_ant
m=1
device=inductor2
spiceprefix=X
w=14e-6
s=2.097e-6
d=202.432e-6
nr_r=3}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=ant}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 30 30 0 1 {name=l3 sig_type=std_logic lab=vss}
T {on the pin side of the ANT block, cold end at VSS: resonator and the pin's ESD path} -60 60 0 0 0.15 0.15 {}
