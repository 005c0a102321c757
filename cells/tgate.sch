v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transmission gate} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=enb}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MN l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VSS}
T {3 um for 0.75 kOhm at 1.2 V, 25 pA off at 85 C} 160 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=a}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=b}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VDD}
T {conducts only near VDD, so kept small} 160 80 0 0 0.2 0.2 {}
