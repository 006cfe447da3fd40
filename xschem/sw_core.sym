v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 120 -80 120 -80 -20 {}
B 5 97.5 -2.5 102.5 2.5 {name=ant dir=inout}
L 4 100 0 80 0 {}
T {ant} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=ant_n dir=inout}
L 4 100 20 80 20 {}
T {ant_n} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=tx dir=inout}
L 4 100 40 80 40 {}
T {tx} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=rx dir=inout}
L 4 100 60 80 60 {}
T {rx} 75 54 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=g_tx_se dir=in}
L 4 -100 0 -80 0 {}
T {g_tx_se} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=g_tx_sh dir=in}
L 4 -100 20 -80 20 {}
T {g_tx_sh} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=g_rx_se dir=in}
L 4 -100 40 -80 40 {}
T {g_rx_se} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=g_rx_sh dir=in}
L 4 -100 60 -80 60 {}
T {g_rx_sh} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vb dir=inout}
L 4 -100 80 -80 80 {}
T {vb} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vss dir=inout}
L 4 -100 100 -80 100 {}
T {vss} -75 94 0 0 0.15 0.15 {}
T {@symname} 0 125 0 0 0.2 0.2 {hcenter=true}
T {@name} -80 -35 0 0 0.2 0.2 {}
