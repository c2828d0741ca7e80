v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
L 4 -40 0 -20 0 {}
L 4 25 0 40 0 {}
L 4 0 -30 0 -10 {}
L 4 0 10 0 30 {}
A 4 22.5 0 2.5 0 360 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=in dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=out dir=out}
B 5 -2.5 -32.5 2.5 -27.5 {name=vdd dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=vss dir=inout}
T {@symname} -25 -45 0 0 0.2 0.2 {}
T {@name} 10 -25 0 0 0.2 0.2 {}
T {in} -35 -15 0 0 0.15 0.15 {}
T {out} 30 -15 0 0 0.15 0.15 {}
