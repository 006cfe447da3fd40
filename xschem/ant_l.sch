v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=ant_n}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vb}
C {iopin.sym} -200 60 0 0 {name=p3 lab=vss}
