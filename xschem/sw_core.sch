v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 30 0 0 {name=p1 lab=ant}
C {iopin.sym} -600 60 0 0 {name=p2 lab=ant_n}
C {iopin.sym} -600 90 0 0 {name=p3 lab=tx}
C {iopin.sym} -600 120 0 0 {name=p4 lab=rx}
C {ipin.sym} -600 150 0 0 {name=p5 lab=g_tx_se}
C {ipin.sym} -600 180 0 0 {name=p6 lab=g_tx_sh}
C {ipin.sym} -600 210 0 0 {name=p7 lab=g_rx_se}
C {ipin.sym} -600 240 0 0 {name=p8 lab=g_rx_sh}
C {iopin.sym} -600 270 0 0 {name=p9 lab=vb}
C {iopin.sym} -600 300 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=m_tx_se1[33:0]
l=0.45u
w=20u
ng=1
m=1
ad=3.8p pd=20.38u as=3.8p ps=20.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ant_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=tx_gse1}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tx_se_mid}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 0 0 0 {name=m_tx_se1e[1:0]
l=0.45u
w=20u
ng=1
m=1
ad=3.8p pd=20.38u as=6.8p ps=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 140 -30 0 1 {name=l1e sig_type=std_logic lab=ant_n}
C {lab_pin.sym} 100 0 0 0 {name=l2e sig_type=std_logic lab=tx_gse1}
C {lab_pin.sym} 140 30 0 1 {name=l3e sig_type=std_logic lab=tx_se_mid}
C {lab_pin.sym} 140 0 0 1 {name=l4e sig_type=std_logic lab=vss}
T {36 fingers of 20u, 720u: about 4.6 ohm at ss_hot, strap under 1% of that; outer strips are the end diffusions} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=m_tx_se2[33:0]
l=0.45u
w=20u
ng=1
m=1
ad=3.8p pd=20.38u as=3.8p ps=20.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=tx_se_mid}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=tx_gse2}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=tx_n}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 200 0 0 {name=m_tx_se2e[1:0]
l=0.45u
w=20u
ng=1
m=1
ad=3.8p pd=20.38u as=6.8p ps=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 140 170 0 1 {name=l5e sig_type=std_logic lab=tx_se_mid}
C {lab_pin.sym} 100 200 0 0 {name=l6e sig_type=std_logic lab=tx_gse2}
C {lab_pin.sym} 140 230 0 1 {name=l7e sig_type=std_logic lab=tx_n}
C {lab_pin.sym} 140 200 0 1 {name=l8e sig_type=std_logic lab=vss}
T {36 fingers of 20u, 720u: about 4.6 ohm at ss_hot, strap under 1% of that; outer strips are the end diffusions} -60 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 0 0 0 {name=m_tx_sh1[1:0]
l=0.45u
w=20u
ng=1
m=1
ad=3.8p pd=20.38u as=3.8p ps=20.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 370 -30 0 1 {name=l9 sig_type=std_logic lab=tx_n}
C {lab_pin.sym} 330 0 0 0 {name=l10 sig_type=std_logic lab=tx_gsh1}
C {lab_pin.sym} 370 30 0 1 {name=l11 sig_type=std_logic lab=tx_sh_mid}
C {lab_pin.sym} 370 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 470 0 0 0 {name=m_tx_sh1e[1:0]
l=0.45u
w=20u
ng=1
m=1
ad=3.8p pd=20.38u as=6.8p ps=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 490 -30 0 1 {name=l9e sig_type=std_logic lab=tx_n}
C {lab_pin.sym} 450 0 0 0 {name=l10e sig_type=std_logic lab=tx_gsh1}
C {lab_pin.sym} 490 30 0 1 {name=l11e sig_type=std_logic lab=tx_sh_mid}
C {lab_pin.sym} 490 0 0 1 {name=l12e sig_type=std_logic lab=vss}
T {4 fingers of 20u, 80u: isolation near 47 dB, light load when off; outer strips are the end diffusions} 290 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 200 0 0 {name=m_tx_sh2[1:0]
l=0.45u
w=20u
ng=1
m=1
ad=3.8p pd=20.38u as=3.8p ps=20.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 370 170 0 1 {name=l13 sig_type=std_logic lab=tx_sh_mid}
C {lab_pin.sym} 330 200 0 0 {name=l14 sig_type=std_logic lab=tx_gsh2}
C {lab_pin.sym} 370 230 0 1 {name=l15 sig_type=std_logic lab=tx_ret}
C {lab_pin.sym} 370 200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 470 200 0 0 {name=m_tx_sh2e[1:0]
l=0.45u
w=20u
ng=1
m=1
ad=3.8p pd=20.38u as=6.8p ps=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 490 170 0 1 {name=l13e sig_type=std_logic lab=tx_sh_mid}
C {lab_pin.sym} 450 200 0 0 {name=l14e sig_type=std_logic lab=tx_gsh2}
C {lab_pin.sym} 490 230 0 1 {name=l15e sig_type=std_logic lab=tx_ret}
C {lab_pin.sym} 490 200 0 1 {name=l16e sig_type=std_logic lab=vss}
T {4 fingers of 20u, 80u: isolation near 47 dB, light load when off; outer strips are the end diffusions} 290 245 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 700 0 0 0 {name=r_tx_gse1
w=0.5e-6
l=16.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 -30 0 0 {name=l17 sig_type=std_logic lab=g_tx_se}
C {lab_pin.sym} 700 30 0 0 {name=l18 sig_type=std_logic lab=tx_gse1}
T {l 16.8u, 50k: gate floats at RF, about 50 ns with the gate capacitance} 640 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 850 0 0 0 {name=r_tx_gse2
w=0.5e-6
l=16.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 850 -30 0 0 {name=l19 sig_type=std_logic lab=g_tx_se}
C {lab_pin.sym} 850 30 0 0 {name=l20 sig_type=std_logic lab=tx_gse2}
T {50k, as above} 790 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=r_tx_gsh1
w=0.5e-6
l=16.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -30 0 0 {name=l21 sig_type=std_logic lab=g_tx_sh}
C {lab_pin.sym} 1000 30 0 0 {name=l22 sig_type=std_logic lab=tx_gsh1}
T {50k, as above} 940 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1150 0 0 0 {name=r_tx_gsh2
w=0.5e-6
l=16.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1150 -30 0 0 {name=l23 sig_type=std_logic lab=g_tx_sh}
C {lab_pin.sym} 1150 30 0 0 {name=l24 sig_type=std_logic lab=tx_gsh2}
T {50k, as above} 1090 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 700 250 0 0 {name=r_ds_tx_1
w=0.5e-6
l=16.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 220 0 0 {name=l25 sig_type=std_logic lab=ant_n}
C {lab_pin.sym} 700 280 0 0 {name=l26 sig_type=std_logic lab=tx_se_mid}
T {l 16.8u, 50k: holds the off-stack midpoint at vb} 640 295 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 850 250 0 0 {name=r_ds_tx_2
w=0.5e-6
l=16.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 850 220 0 0 {name=l27 sig_type=std_logic lab=tx_se_mid}
C {lab_pin.sym} 850 280 0 0 {name=l28 sig_type=std_logic lab=tx_n}
T {50k, as above} 790 295 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1000 250 0 0 {name=r_ds_tx_3
w=0.5e-6
l=16.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 220 0 0 {name=l29 sig_type=std_logic lab=tx_n}
C {lab_pin.sym} 1000 280 0 0 {name=l30 sig_type=std_logic lab=tx_sh_mid}
T {50k, as above} 940 295 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1150 250 0 0 {name=r_ds_tx_4
w=0.5e-6
l=16.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1150 220 0 0 {name=l31 sig_type=std_logic lab=tx_sh_mid}
C {lab_pin.sym} 1150 280 0 0 {name=l32 sig_type=std_logic lab=tx_ret}
T {50k, as above} 1090 295 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 500 0 0 {name=r_feed_tx
w=0.5e-6
l=6.66e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 470 0 0 {name=l33 sig_type=std_logic lab=vb}
C {lab_pin.sym} 0 530 0 0 {name=l34 sig_type=std_logic lab=tx_n}
T {l 6.66u, 20k: biases the throw node, 0.5 us with its block} -60 545 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 350 500 0 0 {name=r_feed_tx_ret
w=0.5e-6
l=6.66e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 350 470 0 0 {name=l35 sig_type=std_logic lab=vb}
C {lab_pin.sym} 350 530 0 0 {name=l36 sig_type=std_logic lab=tx_ret}
T {20k: biases the shunt return} 290 545 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 500 0 0 {name=c_ret_tx
model=cap_cmim
w=82e-6
l=82e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 700 470 0 0 {name=l37 sig_type=std_logic lab=tx_ret}
C {lab_pin.sym} 700 530 0 0 {name=l38 sig_type=std_logic lab=vss}
T {82u square, 10 pF: shunt return, -j6.5 ohm in band} 640 545 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1050 500 0 0 {name=c_blk_tx
model=cap_cmim
w=129e-6
l=129e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1050 470 0 0 {name=l39 sig_type=std_logic lab=tx_n}
C {lab_pin.sym} 1050 530 0 0 {name=l40 sig_type=std_logic lab=tx}
T {129u square, 25 pF: -j2.6 ohm in band, bottom plate on the port} 990 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=m_rx_se1[33:0]
l=0.45u
w=20u
ng=1
m=1
ad=3.8p pd=20.38u as=3.8p ps=20.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l41 sig_type=std_logic lab=ant_n}
C {lab_pin.sym} 1380 0 0 0 {name=l42 sig_type=std_logic lab=rx_gse1}
C {lab_pin.sym} 1420 30 0 1 {name=l43 sig_type=std_logic lab=rx_se_mid}
C {lab_pin.sym} 1420 0 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 0 0 0 {name=m_rx_se1e[1:0]
l=0.45u
w=20u
ng=1
m=1
ad=3.8p pd=20.38u as=6.8p ps=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 1 {name=l41e sig_type=std_logic lab=ant_n}
C {lab_pin.sym} 1500 0 0 0 {name=l42e sig_type=std_logic lab=rx_gse1}
C {lab_pin.sym} 1540 30 0 1 {name=l43e sig_type=std_logic lab=rx_se_mid}
C {lab_pin.sym} 1540 0 0 1 {name=l44e sig_type=std_logic lab=vss}
T {36 fingers of 20u, 720u: about 4.6 ohm at ss_hot, strap under 1% of that; outer strips are the end diffusions} 1340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=m_rx_se2[33:0]
l=0.45u
w=20u
ng=1
m=1
ad=3.8p pd=20.38u as=3.8p ps=20.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l45 sig_type=std_logic lab=rx_se_mid}
C {lab_pin.sym} 1380 200 0 0 {name=l46 sig_type=std_logic lab=rx_gse2}
C {lab_pin.sym} 1420 230 0 1 {name=l47 sig_type=std_logic lab=rx_n}
C {lab_pin.sym} 1420 200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 200 0 0 {name=m_rx_se2e[1:0]
l=0.45u
w=20u
ng=1
m=1
ad=3.8p pd=20.38u as=6.8p ps=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1540 170 0 1 {name=l45e sig_type=std_logic lab=rx_se_mid}
C {lab_pin.sym} 1500 200 0 0 {name=l46e sig_type=std_logic lab=rx_gse2}
C {lab_pin.sym} 1540 230 0 1 {name=l47e sig_type=std_logic lab=rx_n}
C {lab_pin.sym} 1540 200 0 1 {name=l48e sig_type=std_logic lab=vss}
T {36 fingers of 20u, 720u: about 4.6 ohm at ss_hot, strap under 1% of that; outer strips are the end diffusions} 1340 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 0 0 0 {name=m_rx_sh1[1:0]
l=0.45u
w=20u
ng=1
m=1
ad=3.8p pd=20.38u as=3.8p ps=20.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 1 {name=l49 sig_type=std_logic lab=rx_n}
C {lab_pin.sym} 1730 0 0 0 {name=l50 sig_type=std_logic lab=rx_gsh1}
C {lab_pin.sym} 1770 30 0 1 {name=l51 sig_type=std_logic lab=rx_sh_mid}
C {lab_pin.sym} 1770 0 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1870 0 0 0 {name=m_rx_sh1e[1:0]
l=0.45u
w=20u
ng=1
m=1
ad=3.8p pd=20.38u as=6.8p ps=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1890 -30 0 1 {name=l49e sig_type=std_logic lab=rx_n}
C {lab_pin.sym} 1850 0 0 0 {name=l50e sig_type=std_logic lab=rx_gsh1}
C {lab_pin.sym} 1890 30 0 1 {name=l51e sig_type=std_logic lab=rx_sh_mid}
C {lab_pin.sym} 1890 0 0 1 {name=l52e sig_type=std_logic lab=vss}
T {4 fingers of 20u, 80u: isolation near 47 dB, light load when off; outer strips are the end diffusions} 1690 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 200 0 0 {name=m_rx_sh2[1:0]
l=0.45u
w=20u
ng=1
m=1
ad=3.8p pd=20.38u as=3.8p ps=20.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1770 170 0 1 {name=l53 sig_type=std_logic lab=rx_sh_mid}
C {lab_pin.sym} 1730 200 0 0 {name=l54 sig_type=std_logic lab=rx_gsh2}
C {lab_pin.sym} 1770 230 0 1 {name=l55 sig_type=std_logic lab=rx_ret}
C {lab_pin.sym} 1770 200 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1870 200 0 0 {name=m_rx_sh2e[1:0]
l=0.45u
w=20u
ng=1
m=1
ad=3.8p pd=20.38u as=6.8p ps=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1890 170 0 1 {name=l53e sig_type=std_logic lab=rx_sh_mid}
C {lab_pin.sym} 1850 200 0 0 {name=l54e sig_type=std_logic lab=rx_gsh2}
C {lab_pin.sym} 1890 230 0 1 {name=l55e sig_type=std_logic lab=rx_ret}
C {lab_pin.sym} 1890 200 0 1 {name=l56e sig_type=std_logic lab=vss}
T {4 fingers of 20u, 80u: isolation near 47 dB, light load when off; outer strips are the end diffusions} 1690 245 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2100 0 0 0 {name=r_rx_gse1
w=0.5e-6
l=16.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 -30 0 0 {name=l57 sig_type=std_logic lab=g_rx_se}
C {lab_pin.sym} 2100 30 0 0 {name=l58 sig_type=std_logic lab=rx_gse1}
T {l 16.8u, 50k: gate floats at RF, about 50 ns with the gate capacitance} 2040 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2250 0 0 0 {name=r_rx_gse2
w=0.5e-6
l=16.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2250 -30 0 0 {name=l59 sig_type=std_logic lab=g_rx_se}
C {lab_pin.sym} 2250 30 0 0 {name=l60 sig_type=std_logic lab=rx_gse2}
T {50k, as above} 2190 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2400 0 0 0 {name=r_rx_gsh1
w=0.5e-6
l=16.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2400 -30 0 0 {name=l61 sig_type=std_logic lab=g_rx_sh}
C {lab_pin.sym} 2400 30 0 0 {name=l62 sig_type=std_logic lab=rx_gsh1}
T {50k, as above} 2340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2550 0 0 0 {name=r_rx_gsh2
w=0.5e-6
l=16.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2550 -30 0 0 {name=l63 sig_type=std_logic lab=g_rx_sh}
C {lab_pin.sym} 2550 30 0 0 {name=l64 sig_type=std_logic lab=rx_gsh2}
T {50k, as above} 2490 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2100 250 0 0 {name=r_ds_rx_1
w=0.5e-6
l=16.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 220 0 0 {name=l65 sig_type=std_logic lab=ant_n}
C {lab_pin.sym} 2100 280 0 0 {name=l66 sig_type=std_logic lab=rx_se_mid}
T {l 16.8u, 50k: holds the off-stack midpoint at vb} 2040 295 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2250 250 0 0 {name=r_ds_rx_2
w=0.5e-6
l=16.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2250 220 0 0 {name=l67 sig_type=std_logic lab=rx_se_mid}
C {lab_pin.sym} 2250 280 0 0 {name=l68 sig_type=std_logic lab=rx_n}
T {50k, as above} 2190 295 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2400 250 0 0 {name=r_ds_rx_3
w=0.5e-6
l=16.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2400 220 0 0 {name=l69 sig_type=std_logic lab=rx_n}
C {lab_pin.sym} 2400 280 0 0 {name=l70 sig_type=std_logic lab=rx_sh_mid}
T {50k, as above} 2340 295 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2550 250 0 0 {name=r_ds_rx_4
w=0.5e-6
l=16.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2550 220 0 0 {name=l71 sig_type=std_logic lab=rx_sh_mid}
C {lab_pin.sym} 2550 280 0 0 {name=l72 sig_type=std_logic lab=rx_ret}
T {50k, as above} 2490 295 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1400 500 0 0 {name=r_feed_rx
w=0.5e-6
l=6.66e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 470 0 0 {name=l73 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1400 530 0 0 {name=l74 sig_type=std_logic lab=rx_n}
T {l 6.66u, 20k: biases the throw node, 0.5 us with its block} 1340 545 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1750 500 0 0 {name=r_feed_rx_ret
w=0.5e-6
l=6.66e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1750 470 0 0 {name=l75 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1750 530 0 0 {name=l76 sig_type=std_logic lab=rx_ret}
T {20k: biases the shunt return} 1690 545 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 500 0 0 {name=c_ret_rx
model=cap_cmim
w=82e-6
l=82e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2100 470 0 0 {name=l77 sig_type=std_logic lab=rx_ret}
C {lab_pin.sym} 2100 530 0 0 {name=l78 sig_type=std_logic lab=vss}
T {82u square, 10 pF: shunt return, -j6.5 ohm in band} 2040 545 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2450 500 0 0 {name=c_blk_rx
model=cap_cmim
w=129e-6
l=129e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2450 470 0 0 {name=l79 sig_type=std_logic lab=rx_n}
C {lab_pin.sym} 2450 530 0 0 {name=l80 sig_type=std_logic lab=rx}
T {129u square, 25 pF: -j2.6 ohm in band, bottom plate on the port} 2390 545 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=r_feed_ant
w=0.5e-6
l=6.66e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 770 0 0 {name=l81 sig_type=std_logic lab=vb}
C {lab_pin.sym} 0 830 0 0 {name=l82 sig_type=std_logic lab=ant_n}
T {20k: biases the antenna node} -60 845 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 350 800 0 0 {name=c_blk_ant
model=cap_cmim
w=129e-6
l=129e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 350 770 0 0 {name=l83 sig_type=std_logic lab=ant_n}
C {lab_pin.sym} 350 830 0 0 {name=l84 sig_type=std_logic lab=ant}
T {25 pF, bottom plate on the port} 290 845 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 800 0 0 {name=c_bal_tx
model=cap_cmim
w=6e-6
l=6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 700 770 0 0 {name=l85 sig_type=std_logic lab=tx_n}
C {lab_pin.sym} 700 830 0 0 {name=l86 sig_type=std_logic lab=tx_sh_mid}
T {6u square, 55 fF across the upper shunt device: about the midpoint's own capacitance to vss, so the off stack splits its swing near half} 640 845 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 800 0 0 {name=c_bal_rx
model=cap_cmim
w=6e-6
l=6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2100 770 0 0 {name=l87 sig_type=std_logic lab=rx_n}
C {lab_pin.sym} 2100 830 0 0 {name=l88 sig_type=std_logic lab=rx_sh_mid}
T {55 fF, as above} 2040 845 0 0 0.15 0.15 {}
