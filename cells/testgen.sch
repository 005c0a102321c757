v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test current injectors} 0 -400 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=nbias}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=ncas}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=ilo}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=ihi}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
T {10 uA} -40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=MHC l=6u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=ihi}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=ncas}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=high_source}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=VSS}
T {cascode, holds 10 uA down to 1.1 V} 160 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MH l=60u w=100u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=high_source}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {10 uA, a hundred units of the reference's 1u/60u in parallel} 160 -20 0 0 0.2 0.2 {}
T {100 nA} -40 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MLC l=30u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l9 lab=ilo}
C {lab_pin.sym} -20 250 0 0 {name=l10 lab=ncas}
C {lab_pin.sym} 20 280 0 1 {name=l11 lab=low_source}
C {lab_pin.sym} 20 250 0 1 {name=l12 lab=VSS}
T {cascode at the reference density} 160 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=ML l=60u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l13 lab=low_source}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 20 430 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l16 lab=VSS}
T {one 1u/60u unit; units in parallel only, since a trimmed or series length follows the kit's length offset across corners} 160 380 0 0 0.2 0.2 {}
T {Wire loads} -40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 650 0 0 {name=CHI model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 620 0 1 {name=l17 lab=ihi}
C {lab_pin.sym} 0 680 0 1 {name=l18 lab=VSS}
T {line to the steering switches} 30 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 650 0 0 {name=CLO model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 620 0 1 {name=l19 lab=ilo}
C {lab_pin.sym} 300 680 0 1 {name=l20 lab=VSS}
T {line to the steering switches} 330 640 0 0 0.2 0.2 {}
