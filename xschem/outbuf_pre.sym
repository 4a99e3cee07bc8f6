v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 -40 60 {}
L 4 -40 -60 40 0 {}
L 4 -40 60 40 0 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 40 -40 40 {}
L 4 20 -40 60 -40 {}
L 4 20 -20 60 -20 {}
L 4 20 20 60 20 {}
L 4 20 40 60 40 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=inp dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inn dir=in}
B 5 57.5 -42.5 62.5 -37.5 {name=outp dir=out}
B 5 57.5 -22.5 62.5 -17.5 {name=outn dir=out}
B 5 -62.5 37.5 -57.5 42.5 {name=bias dir=in}
B 5 57.5 17.5 62.5 22.5 {name=vdd dir=inout}
B 5 57.5 37.5 62.5 42.5 {name=vss dir=inout}
T {@symname} -30 -75 0 0 0.2 0.2 {}
T {@name} -30 65 0 0 0.2 0.2 {}
