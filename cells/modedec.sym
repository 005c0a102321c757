v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 80 -130 80 130 {}
L 4 80 130 -80 130 {}
L 4 -80 130 -80 -130 {}
L 4 -100 -110 -80 -110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=LOG dir=in}
T {LOG} -75 -116 0 0 0.2 0.2 {}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=TM1 dir=in}
T {TM1} -75 -96 0 0 0.2 0.2 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=TM0 dir=in}
T {TM0} -75 -76 0 0 0.2 0.2 {}
L 4 100 -110 80 -110 {}
B 5 97.5 -112.5 102.5 -107.5 {name=nrm dir=out}
T {nrm} 75 -116 0 1 0.2 0.2 {}
L 4 100 -90 80 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=nrmb dir=out}
T {nrmb} 75 -96 0 1 0.2 0.2 {}
L 4 100 -70 80 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=lo dir=out}
T {lo} 75 -76 0 1 0.2 0.2 {}
L 4 100 -50 80 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=lob dir=out}
T {lob} 75 -56 0 1 0.2 0.2 {}
L 4 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=hi dir=out}
T {hi} 75 -36 0 1 0.2 0.2 {}
L 4 100 -10 80 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=hib dir=out}
T {hib} 75 -16 0 1 0.2 0.2 {}
L 4 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=tn dir=out}
T {tn} 75 4 0 1 0.2 0.2 {}
L 4 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=tnb dir=out}
T {tnb} 75 24 0 1 0.2 0.2 {}
L 4 100 50 80 50 {}
B 5 97.5 47.5 102.5 52.5 {name=lin dir=out}
T {lin} 75 44 0 1 0.2 0.2 {}
L 4 100 70 80 70 {}
B 5 97.5 67.5 102.5 72.5 {name=linb dir=out}
T {linb} 75 64 0 1 0.2 0.2 {}
L 4 100 90 80 90 {}
B 5 97.5 87.5 102.5 92.5 {name=VDD dir=inout}
T {VDD} 75 84 0 1 0.2 0.2 {}
L 4 100 110 80 110 {}
B 5 97.5 107.5 102.5 112.5 {name=VSS dir=inout}
T {VSS} 75 104 0 1 0.2 0.2 {}
T {@symname} -80 -150 0 0 0.25 0.25 {}
T {@name} -80 135 0 0 0.2 0.2 {}
