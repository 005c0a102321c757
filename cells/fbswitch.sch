v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback resistor switch} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=rb}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=lin}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=linb}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=VSS}
T {NMOS only, so VDD reaches no device: a PMOS drain junction to its well at VDD leaked 40 pA at 85 C in the injector switches} -400 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -50 0 0 {name=MO l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l1 lab=rb}
C {lab_pin.sym} -20 -50 0 0 {name=l2 lab=lin}
C {lab_pin.sym} 20 -20 0 1 {name=l3 lab=r}
C {lab_pin.sym} 20 -50 0 1 {name=l4 lab=VSS}
T {outer switch, 16 um for 145 ohm at 1.2 V and VDD 3.0 V} 160 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MI l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=inn}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=lin}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=r}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
T {inner switch, as MO; inn on the drain, which with an even finger count has the smaller junction} 160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l9 lab=r}
C {lab_pin.sym} -20 250 0 0 {name=l10 lab=linb}
C {lab_pin.sym} 20 280 0 1 {name=l11 lab=VREF}
C {lab_pin.sym} 20 250 0 1 {name=l12 lab=VSS}
T {holds r at VREF while open; it carries only the outer switch's leakage} 160 230 0 0 0.2 0.2 {}
T {Wire loads} -40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 450 0 0 {name=CR model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 420 0 1 {name=l13 lab=r}
C {lab_pin.sym} 0 480 0 1 {name=l14 lab=VSS}
T {short link between the switches} 30 440 0 0 0.2 0.2 {}
