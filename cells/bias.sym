v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 170 {}
L 4 80 170 -80 170 {}
L 4 -80 170 -80 -70 {}
L 4 100 -50 80 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=IREF dir=inout}
T {IREF} 75 -56 0 1 0.2 0.2 {}
L 4 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=nbias dir=out}
T {nbias} 75 -36 0 1 0.2 0.2 {}
L 4 100 -10 80 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=ncas dir=out}
T {ncas} 75 -16 0 1 0.2 0.2 {}
L 4 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=pbias dir=out}
T {pbias} 75 4 0 1 0.2 0.2 {}
L 4 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=VREF dir=in}
T {VREF} 75 24 0 1 0.2 0.2 {}
L 4 100 70 80 70 {}
B 5 97.5 67.5 102.5 72.5 {name=VW dir=out}
T {VW} 75 64 0 1 0.2 0.2 {}
L 4 100 90 80 90 {}
B 5 97.5 87.5 102.5 92.5 {name=VX dir=out}
T {VX} 75 84 0 1 0.2 0.2 {}
L 4 100 110 80 110 {}
B 5 97.5 107.5 102.5 112.5 {name=VGR dir=inout}
T {VGR} 75 104 0 1 0.2 0.2 {}
L 4 100 130 80 130 {}
B 5 97.5 127.5 102.5 132.5 {name=VDD dir=inout}
T {VDD} 75 124 0 1 0.2 0.2 {}
L 4 100 150 80 150 {}
B 5 97.5 147.5 102.5 152.5 {name=VSS dir=inout}
T {VSS} 75 144 0 1 0.2 0.2 {}
T {@symname} -80 -90 0 0 0.25 0.25 {}
T {@name} -80 175 0 0 0.2 0.2 {}
