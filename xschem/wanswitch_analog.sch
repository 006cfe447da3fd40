v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {vdd12ok.sym} 0 0 0 0 {name=xok}
C {lab_pin.sym} 100 0 0 1 {name=l1 lab=safe_b}
C {lab_pin.sym} -100 0 0 0 {name=l2 lab=vdd12}
C {lab_pin.sym} -100 20 0 0 {name=l3 lab=vdd33}
C {lab_pin.sym} -100 40 0 0 {name=l4 lab=vss}
C {lsdrv.sym} 400 0 0 0 {name=xdrv_tx}
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=tx_on}
C {lab_pin.sym} 300 20 0 0 {name=l6 lab=safe_b}
C {lab_pin.sym} 500 0 0 1 {name=l7 lab=g_tx_se}
C {lab_pin.sym} 500 20 0 1 {name=l8 lab=g_tx_sh}
C {lab_pin.sym} 300 40 0 0 {name=l9 lab=vdd12}
C {lab_pin.sym} 300 60 0 0 {name=l10 lab=vdd33}
C {lab_pin.sym} 300 80 0 0 {name=l11 lab=vss}
C {lsdrv.sym} 400 200 0 0 {name=xdrv_rx}
C {lab_pin.sym} 300 200 0 0 {name=l12 lab=rx_on}
C {lab_pin.sym} 300 220 0 0 {name=l13 lab=safe_b}
C {lab_pin.sym} 500 200 0 1 {name=l14 lab=g_rx_se}
C {lab_pin.sym} 500 220 0 1 {name=l15 lab=g_rx_sh}
C {lab_pin.sym} 300 240 0 0 {name=l16 lab=vdd12}
C {lab_pin.sym} 300 260 0 0 {name=l17 lab=vdd33}
C {lab_pin.sym} 300 280 0 0 {name=l18 lab=vss}
C {lsdrv.sym} 400 400 0 0 {name=xdrv_bias}
C {lab_pin.sym} 300 400 0 0 {name=l19 lab=bias_en}
C {lab_pin.sym} 300 420 0 0 {name=l20 lab=safe_b}
C {lab_pin.sym} 500 400 0 1 {name=l21 lab=en33}
C {lab_pin.sym} 500 420 0 1 {name=l22 lab=en_b}
C {lab_pin.sym} 300 440 0 0 {name=l23 lab=vdd12}
C {lab_pin.sym} 300 460 0 0 {name=l24 lab=vdd33}
C {lab_pin.sym} 300 480 0 0 {name=l25 lab=vss}
C {lsdrv.sym} 400 600 0 0 {name=xdrv_pre}
C {lab_pin.sym} 300 600 0 0 {name=l26 lab=pre}
C {lab_pin.sym} 300 620 0 0 {name=l27 lab=safe_b}
C {lab_pin.sym} 500 600 0 1 {name=l28 lab=pre33}
C {lab_pin.sym} 500 620 0 1 {name=l29 lab=pre_b}
C {lab_pin.sym} 300 640 0 0 {name=l30 lab=vdd12}
C {lab_pin.sym} 300 660 0 0 {name=l31 lab=vdd33}
C {lab_pin.sym} 300 680 0 0 {name=l32 lab=vss}
C {bias.sym} 800 400 0 0 {name=xbias}
C {lab_pin.sym} 700 400 0 0 {name=l33 lab=en_b}
C {lab_pin.sym} 700 420 0 0 {name=l34 lab=pre_b}
C {lab_pin.sym} 900 400 0 1 {name=l35 lab=vb}
C {lab_pin.sym} 900 420 0 1 {name=l36 lab=v90}
C {lab_pin.sym} 700 440 0 0 {name=l37 lab=vdd33}
C {lab_pin.sym} 700 460 0 0 {name=l38 lab=vss}
C {det.sym} 800 650 0 0 {name=xdet}
C {lab_pin.sym} 700 650 0 0 {name=l39 lab=vb}
C {lab_pin.sym} 700 670 0 0 {name=l40 lab=v90}
C {lab_pin.sym} 700 690 0 0 {name=l41 lab=en33}
C {lab_pin.sym} 900 650 0 1 {name=l42 lab=ready}
C {lab_pin.sym} 700 710 0 0 {name=l43 lab=vdd33}
C {lab_pin.sym} 700 730 0 0 {name=l44 lab=vdd12}
C {lab_pin.sym} 700 750 0 0 {name=l45 lab=vss}
C {sw_core.sym} 800 0 0 0 {name=xcore}
C {lab_pin.sym} 900 0 0 1 {name=l46 lab=ant}
C {lab_pin.sym} 900 20 0 1 {name=l47 lab=ant_n}
C {lab_pin.sym} 900 40 0 1 {name=l48 lab=tx}
C {lab_pin.sym} 900 60 0 1 {name=l49 lab=rx}
C {lab_pin.sym} 700 0 0 0 {name=l50 lab=g_tx_se}
C {lab_pin.sym} 700 20 0 0 {name=l51 lab=g_tx_sh}
C {lab_pin.sym} 700 40 0 0 {name=l52 lab=g_rx_se}
C {lab_pin.sym} 700 60 0 0 {name=l53 lab=g_rx_sh}
C {lab_pin.sym} 700 80 0 0 {name=l54 lab=vb}
C {lab_pin.sym} 700 100 0 0 {name=l55 lab=vss}
C {ant_l.sym} 1200 0 0 0 {name=xind}
C {lab_pin.sym} 1100 0 0 0 {name=l57 lab=ant}
C {lab_pin.sym} 1100 20 0 0 {name=l58 lab=vss}
C {iopin.sym} -400 0 0 0 {name=p1 lab=ant}
C {iopin.sym} -400 30 0 0 {name=p2 lab=tx}
C {iopin.sym} -400 60 0 0 {name=p3 lab=rx}
C {ipin.sym} -400 90 0 0 {name=p4 lab=tx_on}
C {ipin.sym} -400 120 0 0 {name=p5 lab=rx_on}
C {ipin.sym} -400 150 0 0 {name=p6 lab=bias_en}
C {ipin.sym} -400 180 0 0 {name=p7 lab=pre}
C {opin.sym} -400 210 0 0 {name=p8 lab=ready}
C {iopin.sym} -400 240 0 0 {name=p9 lab=vdd33}
C {iopin.sym} -400 270 0 0 {name=p10 lab=vdd12}
C {iopin.sym} -400 300 0 0 {name=p11 lab=vss}
C {capa.sym} -300 500 0 0 {name=c_wire_g_tx_se m=1 value=30f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} -300 470 0 0 {name=lw0a lab=g_tx_se}
C {lab_pin.sym} -300 530 0 0 {name=lw0b lab=vss}
C {capa.sym} -300 580 0 0 {name=c_wire_g_tx_sh m=1 value=30f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} -300 550 0 0 {name=lw1a lab=g_tx_sh}
C {lab_pin.sym} -300 610 0 0 {name=lw1b lab=vss}
C {capa.sym} -300 660 0 0 {name=c_wire_g_rx_se m=1 value=30f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} -300 630 0 0 {name=lw2a lab=g_rx_se}
C {lab_pin.sym} -300 690 0 0 {name=lw2b lab=vss}
C {capa.sym} -300 740 0 0 {name=c_wire_g_rx_sh m=1 value=30f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} -300 710 0 0 {name=lw3a lab=g_rx_sh}
C {lab_pin.sym} -300 770 0 0 {name=lw3b lab=vss}
C {capa.sym} -300 820 0 0 {name=c_wire_vb m=1 value=60f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} -300 790 0 0 {name=lw4a lab=vb}
C {lab_pin.sym} -300 850 0 0 {name=lw4b lab=vss}
C {capa.sym} -300 900 0 0 {name=c_wire_v90 m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} -300 870 0 0 {name=lw5a lab=v90}
C {lab_pin.sym} -300 930 0 0 {name=lw5b lab=vss}
C {capa.sym} -300 980 0 0 {name=c_wire_en33 m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} -300 950 0 0 {name=lw6a lab=en33}
C {lab_pin.sym} -300 1010 0 0 {name=lw6b lab=vss}
C {capa.sym} -300 1060 0 0 {name=c_wire_en_b m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} -300 1030 0 0 {name=lw7a lab=en_b}
C {lab_pin.sym} -300 1090 0 0 {name=lw7b lab=vss}
C {capa.sym} -300 1140 0 0 {name=c_wire_pre_b m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} -300 1110 0 0 {name=lw8a lab=pre_b}
C {lab_pin.sym} -300 1170 0 0 {name=lw8b lab=vss}
C {capa.sym} -300 1220 0 0 {name=c_wire_ready m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} -300 1190 0 0 {name=lw9a lab=ready}
C {lab_pin.sym} -300 1250 0 0 {name=lw9b lab=vss}
C {capa.sym} -300 1300 0 0 {name=c_wire_safe_b m=1 value=40f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} -300 1270 0 0 {name=lw10a lab=safe_b}
C {lab_pin.sym} -300 1330 0 0 {name=lw10b lab=vss}
