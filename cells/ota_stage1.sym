v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 0 80 0 {}
L 4 -80 20 -60 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 20 60 20 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp_s dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn_s dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=x dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=nbias dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=s1 dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=s2 dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=tail dir=inout}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {inp_s} -55 -47 0 0 0.15 0.15 {}
T {inn_s} -55 -27 0 0 0.15 0.15 {}
T {x} 45 -7 0 0 0.15 0.15 {}
T {nbias} -55 13 0 0 0.15 0.15 {}
T {s1} 45 13 0 0 0.15 0.15 {}
T {s2} 45 33 0 0 0.15 0.15 {}
T {tail} 12 45 0 0 0.15 0.15 {}
