v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -50 {}
L 4 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=rb dir=inout}
T {rb} 75 -36 0 1 0.2 0.2 {}
L 4 100 -10 80 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=inn dir=inout}
T {inn} 75 -16 0 1 0.2 0.2 {}
L 4 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=VREF dir=inout}
T {VREF} 75 4 0 1 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=lin dir=in}
T {lin} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=linb dir=in}
T {linb} -75 -16 0 0 0.2 0.2 {}
L 4 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=VDD dir=inout}
T {VDD} 75 24 0 1 0.2 0.2 {}
L 4 100 50 80 50 {}
B 5 97.5 47.5 102.5 52.5 {name=VSS dir=inout}
T {VSS} 75 44 0 1 0.2 0.2 {}
T {@symname} -80 -70 0 0 0.25 0.25 {}
T {@name} -80 75 0 0 0.2 0.2 {}
