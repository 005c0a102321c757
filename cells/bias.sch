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
C {opin.sym} -400 -160 0 0 {name=p10 lab=VX}
C {iopin.sym} -400 -140 0 0 {name=p11 lab=VGR}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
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
T {MLG and its replica MLGR share this well; MLG's gate takes VGR from the replica in the log range.} 1600 -230 0 0 0.2 0.2 {}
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
T {Replica reference} 2600 -260 0 0 0.2 0.2 {}
T {I0 = VREF / R1 sets VX = VREF + I0 R0 and Iref = I0 / 100, free of IREF. The log element's replica in tia_core runs from VX with Iref.} 2600 -230 0 0 0.2 0.2 {}
T {Amplifier} 2600 -130 0 0 0.2 0.2 {}
T {Both pair drains sit under cascodes, and so do both loads, so that no device of the pair or the load
sees VDD move. Without them VX moved 0.25 mV from 3.0 to 3.6 V. The pair's cascodes take VX as gate
bias, a fixed 1.6 V that is also there while VDD ramps from 0. On pcas they cut off below 1.3 V of VDD,
and the .dc supply ramps of the channel benches stopped there.} 2600 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 0 0 0 {name=MA3 l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 2580 0 0 0 {name=l63 lab=load_diode}
C {lab_pin.sym} 2620 30 0 1 {name=l64 lab=load_left}
C {lab_pin.sym} 2620 0 0 1 {name=l65 lab=VDD}
T {load, one mirror unit at 100 nA} 2760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 150 0 0 {name=MA3C l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 120 0 1 {name=l66 lab=load_left}
C {lab_pin.sym} 2580 150 0 0 {name=l67 lab=pcas}
C {lab_pin.sym} 2620 180 0 1 {name=l68 lab=load_diode}
C {lab_pin.sym} 2620 150 0 1 {name=l69 lab=VDD}
T {cascodes at the mirror cascodes' density, load diode joined at the drain} 2760 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 300 0 0 {name=MA1C l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 270 0 1 {name=l70 lab=load_diode}
C {lab_pin.sym} 2580 300 0 0 {name=l71 lab=VX}
C {lab_pin.sym} 2620 330 0 1 {name=l72 lab=pair_left}
C {lab_pin.sym} 2620 300 0 1 {name=l73 lab=VSS}
T {cascodes on VX, 0.33 V on the pair at every corner} 2760 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 450 0 0 {name=MA1 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 420 0 1 {name=l74 lab=pair_left}
C {lab_pin.sym} 2580 450 0 0 {name=l75 lab=VREF}
C {lab_pin.sym} 2620 480 0 1 {name=l76 lab=converter_tail}
C {lab_pin.sym} 2620 450 0 1 {name=l77 lab=VSS}
T {pair in weak inversion, 100 nA each} 2760 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 600 0 0 {name=MAT l=60u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 1 {name=l78 lab=converter_tail}
C {lab_pin.sym} 2580 600 0 0 {name=l79 lab=nbias}
C {lab_pin.sym} 2620 630 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 2620 600 0 1 {name=l81 lab=VSS}
T {200 nA, two units of the reference's 1u/60u} 2760 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 0 0 0 {name=MA4 l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 3580 0 0 0 {name=l83 lab=load_diode}
C {lab_pin.sym} 3620 30 0 1 {name=l84 lab=load_right}
C {lab_pin.sym} 3620 0 0 1 {name=l85 lab=VDD}
T {as MA3} 3760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 150 0 0 {name=MA4C l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 120 0 1 {name=l86 lab=load_right}
C {lab_pin.sym} 3580 150 0 0 {name=l87 lab=pcas}
C {lab_pin.sym} 3620 180 0 1 {name=l88 lab=drive}
C {lab_pin.sym} 3620 150 0 1 {name=l89 lab=VDD}
T {as MA3C} 3760 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 300 0 0 {name=MA2C l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 270 0 1 {name=l90 lab=drive}
C {lab_pin.sym} 3580 300 0 0 {name=l91 lab=VX}
C {lab_pin.sym} 3620 330 0 1 {name=l92 lab=pair_right}
C {lab_pin.sym} 3620 300 0 1 {name=l93 lab=VSS}
T {as MA1C} 3760 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 450 0 0 {name=MA2 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 420 0 1 {name=l94 lab=pair_right}
C {lab_pin.sym} 3580 450 0 0 {name=l95 lab=sense}
C {lab_pin.sym} 3620 480 0 1 {name=l96 lab=converter_tail}
C {lab_pin.sym} 3620 450 0 1 {name=l97 lab=VSS}
T {as MA1} 3760 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 600 0 0 {name=CA model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 570 0 1 {name=l98 lab=drive}
C {lab_pin.sym} 3600 630 0 1 {name=l99 lab=VSS}
T {1 pF sets the dominant pole, 290 kHz crossover at typical} 3630 590 0 0 0.2 0.2 {}
C {vsource.sym} 3600 750 0 0 {name=VLOOP value=0 savecurrent=false lvs_ignore=short}
C {lab_pin.sym} 3600 720 0 1 {name=l100 lab=sense}
C {lab_pin.sym} 3600 780 0 1 {name=l101 lab=force}
T {0 V probe that opens the loop for the vtoi bench, shorted for LVS} 3630 740 0 0 0.2 0.2 {}
T {Follower and R1} 4600 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 0 0 0 {name=MF l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -30 0 1 {name=l102 lab=mirror_gate}
C {lab_pin.sym} 4580 0 0 0 {name=l103 lab=drive}
C {lab_pin.sym} 4620 30 0 1 {name=l104 lab=force}
C {lab_pin.sym} 4620 0 0 1 {name=l105 lab=VSS}
T {follower, W/L 5 keeps drive at 2.2 V at slow_cold} 4760 -20 0 0 0.2 0.2 {}
T {R1, three segments of 400 kOhm: I0 = 1 uA at typical; drawn later as 24 straight units of 193.2 um} 4600 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4600 200 0 0 {name=R1_1 w=1u l=1545.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4600 170 0 1 {name=l106 lab=force}
C {lab_pin.sym} 4600 230 0 1 {name=l107 lab=r1_1}
C {sg13g2_pr/rppd.sym} 4720 200 0 0 {name=R1_2 w=1u l=1545.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4720 170 0 1 {name=l122 lab=r1_1}
C {lab_pin.sym} 4720 230 0 1 {name=l123 lab=r1_2}
C {sg13g2_pr/rppd.sym} 4840 200 0 0 {name=R1_3 w=1u l=1545.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4840 170 0 1 {name=l138 lab=r1_2}
C {lab_pin.sym} 4840 230 0 1 {name=l139 lab=VSS}
T {R0, one segment of R1's: V0 = VREF R0 / R1 = 0.4 V} 5100 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5100 200 0 0 {name=R0_1 w=1u l=1545.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5100 170 0 1 {name=l154 lab=VX}
C {lab_pin.sym} 5100 230 0 1 {name=l155 lab=VREF}
T {I0 mirror, 1u/20u units at 100 nA} 5600 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 0 0 0 {name=MCB l=120u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -30 0 1 {name=l170 lab=VDD}
C {lab_pin.sym} 5580 0 0 0 {name=l171 lab=pcas}
C {lab_pin.sym} 5620 30 0 1 {name=l172 lab=pcas}
C {lab_pin.sym} 5620 0 0 1 {name=l173 lab=VDD}
T {cascode bias, leaves 0.42 to 0.51 V on every mirror unit} 5760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 150 0 0 {name=MCN l=60u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 120 0 1 {name=l174 lab=pcas}
C {lab_pin.sym} 5580 150 0 0 {name=l175 lab=nbias}
C {lab_pin.sym} 5620 180 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 5620 150 0 1 {name=l177 lab=VSS}
T {100 nA, one unit of the reference} 5760 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 300 0 0 {name=MM0 l=20u w=10u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 270 0 1 {name=l178 lab=VDD}
C {lab_pin.sym} 5580 300 0 0 {name=l179 lab=mirror_gate}
C {lab_pin.sym} 5620 330 0 1 {name=l180 lab=mirror_0}
C {lab_pin.sym} 5620 300 0 1 {name=l181 lab=VDD}
T {diode, ten units in strong inversion} 5760 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 450 0 0 {name=MM0C l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 420 0 1 {name=l182 lab=mirror_0}
C {lab_pin.sym} 5580 450 0 0 {name=l183 lab=pcas}
C {lab_pin.sym} 5620 480 0 1 {name=l184 lab=mirror_gate}
C {lab_pin.sym} 5620 450 0 1 {name=l185 lab=VDD}
T {cascode, diode joined at its drain, so every unit sits at one VSD} 5760 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 600 0 0 {name=MM1 l=20u w=10u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 570 0 1 {name=l186 lab=VDD}
C {lab_pin.sym} 5580 600 0 0 {name=l187 lab=mirror_gate}
C {lab_pin.sym} 5620 630 0 1 {name=l188 lab=mirror_1}
C {lab_pin.sym} 5620 600 0 1 {name=l189 lab=VDD}
T {I0 into VX and down R0 into VREF} 5760 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 750 0 0 {name=MM1C l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 720 0 1 {name=l190 lab=mirror_1}
C {lab_pin.sym} 5580 750 0 0 {name=l191 lab=pcas}
C {lab_pin.sym} 5620 780 0 1 {name=l192 lab=VX}
C {lab_pin.sym} 5620 750 0 1 {name=l193 lab=VDD}
T {as MM0C} 5760 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 900 0 0 {name=MM2 l=20u w=10u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 870 0 1 {name=l194 lab=VDD}
C {lab_pin.sym} 5580 900 0 0 {name=l195 lab=mirror_gate}
C {lab_pin.sym} 5620 930 0 1 {name=l196 lab=mirror_2}
C {lab_pin.sym} 5620 900 0 1 {name=l197 lab=VDD}
T {I0 for the VREF sink} 5760 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 1050 0 0 {name=MM2C l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 1020 0 1 {name=l198 lab=mirror_2}
C {lab_pin.sym} 5580 1050 0 0 {name=l199 lab=pcas}
C {lab_pin.sym} 5620 1080 0 1 {name=l200 lab=sink_gate}
C {lab_pin.sym} 5620 1050 0 1 {name=l201 lab=VDD}
T {as MM0C} 5760 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 1200 0 0 {name=MM3 l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 1170 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} 5580 1200 0 0 {name=l203 lab=mirror_gate}
C {lab_pin.sym} 5620 1230 0 1 {name=l204 lab=mirror_3}
C {lab_pin.sym} 5620 1200 0 1 {name=l205 lab=VDD}
T {one unit, I0 / 10 for Iref} 5760 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 1350 0 0 {name=MM3C l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 1320 0 1 {name=l206 lab=mirror_3}
C {lab_pin.sym} 5580 1350 0 0 {name=l207 lab=pcas}
C {lab_pin.sym} 5620 1380 0 1 {name=l208 lab=iref_gate}
C {lab_pin.sym} 5620 1350 0 1 {name=l209 lab=VDD}
T {at the current density of MM0C} 5760 1330 0 0 0.2 0.2 {}
T {VREF sink and Iref} 6600 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6600 0 0 0 {name=MSD l=20u w=10u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 -30 0 1 {name=l210 lab=sink_gate}
C {lab_pin.sym} 6580 0 0 0 {name=l211 lab=sink_gate}
C {lab_pin.sym} 6620 30 0 1 {name=l212 lab=VSS}
C {lab_pin.sym} 6620 0 0 1 {name=l213 lab=VSS}
T {diode, ten 1u/20u units at 100 nA} 6760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6600 150 0 0 {name=MS l=20u w=10u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 120 0 1 {name=l214 lab=VREF}
C {lab_pin.sym} 6580 150 0 0 {name=l215 lab=sink_gate}
C {lab_pin.sym} 6620 180 0 1 {name=l216 lab=VSS}
C {lab_pin.sym} 6620 150 0 1 {name=l217 lab=VSS}
T {returns I0 from VREF, which then carries Iref and the mismatch} 6760 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6600 300 0 0 {name=MIDC l=2u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 270 0 1 {name=l218 lab=iref_gate}
C {lab_pin.sym} 6580 300 0 0 {name=l219 lab=iref_gate}
C {lab_pin.sym} 6620 330 0 1 {name=l220 lab=iref_diode}
C {lab_pin.sym} 6620 300 0 1 {name=l221 lab=VSS}
T {self-cascode, twenty 10u/2u units in weak inversion, leaves 0.25 V on MID} 6760 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6600 450 0 0 {name=MID l=200u w=10u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 420 0 1 {name=l222 lab=iref_diode}
C {lab_pin.sym} 6580 450 0 0 {name=l223 lab=iref_gate}
C {lab_pin.sym} 6620 480 0 1 {name=l224 lab=VSS}
C {lab_pin.sym} 6620 450 0 1 {name=l225 lab=VSS}
T {diode, ten 1u/200u units at 10 nA, strong inversion} 6760 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6600 600 0 0 {name=MIC l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 570 0 1 {name=l226 lab=VGR}
C {lab_pin.sym} 6580 600 0 0 {name=l227 lab=iref_gate}
C {lab_pin.sym} 6620 630 0 1 {name=l228 lab=iref_source}
C {lab_pin.sym} 6620 600 0 1 {name=l229 lab=VSS}
T {cascode, two of MIDC's units, so MI and MID sit at one VDS} 6760 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6600 750 0 0 {name=MI l=200u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 720 0 1 {name=l230 lab=iref_source}
C {lab_pin.sym} 6580 750 0 0 {name=l231 lab=iref_gate}
C {lab_pin.sym} 6620 780 0 1 {name=l232 lab=VSS}
C {lab_pin.sym} 6620 750 0 1 {name=l233 lab=VSS}
T {Iref = I0 / 100, one unit of MID} 6760 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6600 900 0 0 {name=CGR model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 6600 870 0 1 {name=l234 lab=VGR}
C {lab_pin.sym} 6600 930 0 1 {name=l235 lab=VSS}
T {1 pF against the replica's 3.6 MOhm. VGR follows VX up while VDD ramps and only Iref pulls it back, so more C slows the start-up} 6630 890 0 0 0.2 0.2 {}
