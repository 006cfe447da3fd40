v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=ant}
C {iopin.sym} -200 30 0 0 {name=p2 lab=ant_n}
C {iopin.sym} -200 60 0 0 {name=p3 lab=tx}
C {iopin.sym} -200 90 0 0 {name=p4 lab=rx}
C {ipin.sym} -200 120 0 0 {name=p5 lab=g_tx_se}
C {ipin.sym} -200 150 0 0 {name=p6 lab=g_tx_sh}
C {ipin.sym} -200 180 0 0 {name=p7 lab=g_rx_se}
C {ipin.sym} -200 210 0 0 {name=p8 lab=g_rx_sh}
C {iopin.sym} -200 240 0 0 {name=p9 lab=vb}
C {iopin.sym} -200 270 0 0 {name=p10 lab=vss}
