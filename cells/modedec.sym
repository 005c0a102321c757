v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=TM1 dir=in}
T {TM1} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=TM0 dir=in}
T {TM0} -75 -56 0 0 0.2 0.2 {}
L 4 100 -70 80 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=nrm dir=out}
T {nrm} 75 -76 0 1 0.2 0.2 {}
L 4 100 -50 80 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=nrmb dir=out}
T {nrmb} 75 -56 0 1 0.2 0.2 {}
L 4 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=lo dir=out}
T {lo} 75 -36 0 1 0.2 0.2 {}
L 4 100 -10 80 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=lob dir=out}
T {lob} 75 -16 0 1 0.2 0.2 {}
L 4 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=hi dir=out}
T {hi} 75 4 0 1 0.2 0.2 {}
L 4 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=hib dir=out}
T {hib} 75 24 0 1 0.2 0.2 {}
L 4 100 50 80 50 {}
B 5 97.5 47.5 102.5 52.5 {name=VDD dir=inout}
T {VDD} 75 44 0 1 0.2 0.2 {}
L 4 100 70 80 70 {}
B 5 97.5 67.5 102.5 72.5 {name=VSS dir=inout}
T {VSS} 75 64 0 1 0.2 0.2 {}
T {@symname} -80 -110 0 0 0.25 0.25 {}
T {@name} -80 95 0 0 0.2 0.2 {}
