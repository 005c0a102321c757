v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=IREF}
C {opin.sym} -400 -280 0 0 {name=p2 lab=nbias}
C {opin.sym} -400 -260 0 0 {name=p3 lab=ncas}
C {opin.sym} -400 -240 0 0 {name=p4 lab=pbias}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=VREF}
C {opin.sym} -400 -180 0 0 {name=p9 lab=VW}
C {iopin.sym} -400 -160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -140 0 0 {name=p6 lab=VSS}
T {Reference} -40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=MRC l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=ncas}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=reference_source}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=VSS}
T {cascode, sets the reference drain at the injectors' drain voltage} 160 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MR l=60u w=10u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=reference_source}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {1 uA, ten 1u/60u units, the unit of testgen's injectors; W/L 1/6 as with 5u/30u, so the OTA's 1u/30u copies keep their current} 160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -100 0 0 {name=RB w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -130 0 1 {name=l9 lab=IREF}
C {lab_pin.sym} 800 -70 0 1 {name=l10 lab=nbias}
T {separates the IREF pad from the gate line, no DC current} 830 -110 0 0 0.2 0.2 {}
T {Cascode and PMOS bias} -40 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MN l=60u w=10u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l11 lab=pbias}
C {lab_pin.sym} -20 250 0 0 {name=l12 lab=nbias}
C {lab_pin.sym} 20 280 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l14 lab=VSS}
T {copy of MR, 1 uA} 160 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 250 0 0 {name=MPB l=12u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 780 250 0 0 {name=l16 lab=pbias}
C {lab_pin.sym} 820 280 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} 820 250 0 1 {name=l18 lab=VDD}
T {1 uA diode, L 12 um so that the OTA level shifters copy it closely} 960 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 450 0 0 {name=MPC l=12u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 780 450 0 0 {name=l20 lab=pbias}
C {lab_pin.sym} 820 480 0 1 {name=l21 lab=ncas}
C {lab_pin.sym} 820 450 0 1 {name=l22 lab=VDD}
T {copy of MPB, 1 uA} 960 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 450 0 0 {name=MC l=24u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l23 lab=ncas}
C {lab_pin.sym} -20 450 0 0 {name=l24 lab=ncas}
C {lab_pin.sym} 20 480 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 20 450 0 1 {name=l26 lab=VSS}
T {eight times the MRC current density, leaves about 0.4 V on the mirror drains} 160 430 0 0 0.2 0.2 {}
T {Wire loads} -40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 650 0 0 {name=CNB model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 620 0 1 {name=l27 lab=nbias}
C {lab_pin.sym} 0 680 0 1 {name=l28 lab=VSS}
T {line to testgen and the OTA} 30 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 650 0 0 {name=CNC model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 620 0 1 {name=l29 lab=ncas}
C {lab_pin.sym} 300 680 0 1 {name=l30 lab=VSS}
T {line to testgen} 330 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 650 0 0 {name=CPB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 620 0 1 {name=l31 lab=pbias}
C {lab_pin.sym} 600 680 0 1 {name=l32 lab=VSS}
T {line to the OTA} 630 640 0 0 0.2 0.2 {}
T {Log element well} 1600 -260 0 0 0.2 0.2 {}
T {The log element's gate takes VREF itself in the log range, a low-impedance pin that needs no filter here.} 1600 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 250 0 0 {name=MPW l=12u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 1580 250 0 0 {name=l45 lab=pbias}
C {lab_pin.sym} 1620 280 0 1 {name=l46 lab=VW}
C {lab_pin.sym} 1620 250 0 1 {name=l47 lab=VDD}
T {copy of MPB, 1 uA from the reference; L 12 um keeps VW within 0.1 mV over VDD 3.0 to 3.6 V} 1760 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=MW1 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l48 lab=VW}
C {lab_pin.sym} 1580 400 0 0 {name=l49 lab=VW}
C {lab_pin.sym} 1620 430 0 1 {name=l50 lab=well_mid}
C {lab_pin.sym} 1620 400 0 1 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 550 0 0 {name=MW2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 520 0 1 {name=l52 lab=well_mid}
C {lab_pin.sym} 1580 550 0 0 {name=l53 lab=well_mid}
C {lab_pin.sym} 1620 580 0 1 {name=l54 lab=well_low}
C {lab_pin.sym} 1620 550 0 1 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 700 0 0 {name=MW3 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=l56 lab=well_low}
C {lab_pin.sym} 1580 700 0 0 {name=l57 lab=well_low}
C {lab_pin.sym} 1620 730 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1620 700 0 1 {name=l59 lab=VSS}
T {three diodes put VW at 2.3 V at typical, 2.7 V at slow_cold and 2.0 V at fast_hot, above the log range's OUT and under VDD with 0.3 V for MPW} 1760 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 850 0 0 {name=CW model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 820 0 1 {name=l60 lab=VW}
C {lab_pin.sym} 1600 880 0 1 {name=l61 lab=VSS}
T {1 pF across the diodes' 150 kOhm against their noise} 1630 840 0 0 0.2 0.2 {}
