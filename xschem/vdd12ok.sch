v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -200 0 0 0 {name=p1 lab=safe_b}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vdd12}
C {iopin.sym} -200 60 0 0 {name=p3 lab=vdd33}
C {iopin.sym} -200 90 0 0 {name=p4 lab=vss}
