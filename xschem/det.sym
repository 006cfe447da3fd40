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
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in}
L 4 -100 0 -80 0 {}
T {inp} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
L 4 -100 20 -80 20 {}
T {inn} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=en dir=in}
L 4 -100 40 -80 40 {}
T {en} -75 34 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=ready dir=out}
L 4 100 0 80 0 {}
T {ready} 75 -6 0 1 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vdd33 dir=inout}
L 4 -100 60 -80 60 {}
T {vdd33} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vdd12 dir=inout}
L 4 -100 80 -80 80 {}
T {vdd12} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vss dir=inout}
L 4 -100 100 -80 100 {}
T {vss} -75 94 0 0 0.15 0.15 {}
T {@symname} 0 125 0 0 0.2 0.2 {hcenter=true}
T {@name} -80 -35 0 0 0.2 0.2 {}
