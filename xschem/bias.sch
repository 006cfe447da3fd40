v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=en_b}
C {ipin.sym} -200 30 0 0 {name=p2 lab=pre_b}
C {iopin.sym} -200 60 0 0 {name=p3 lab=vb}
C {opin.sym} -200 90 0 0 {name=p4 lab=v90}
C {iopin.sym} -200 120 0 0 {name=p5 lab=vdd33}
C {iopin.sym} -200 150 0 0 {name=p6 lab=vss}
