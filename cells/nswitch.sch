v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS switch} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MN l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VSS}
T {the tgate's NMOS; no PMOS, whose drain junction to its well at VDD leaked 40 pA at 85 C} 160 -120 0 0 0.2 0.2 {}
