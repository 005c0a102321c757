v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mode decoder} 0 -400 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=TM1}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=TM0}
C {opin.sym} -400 -260 0 0 {name=p3 lab=nrm}
C {opin.sym} -400 -240 0 0 {name=p4 lab=nrmb}
C {opin.sym} -400 -220 0 0 {name=p5 lab=lo}
C {opin.sym} -400 -200 0 0 {name=p6 lab=lob}
C {opin.sym} -400 -180 0 0 {name=p7 lab=hi}
C {opin.sym} -400 -160 0 0 {name=p8 lab=hib}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p10 lab=VSS}
T {Open pin pull-downs} -40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=MPD1 l=400u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=TM1}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=VSS}
T {0.2 to 0.3 uA with the pin at VDD} 160 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -150 0 0 {name=MPD0 l=400u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l5 lab=TM0}
C {lab_pin.sym} 480 -150 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 520 -120 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 520 -150 0 1 {name=l8 lab=VSS}
T {0.2 to 0.3 uA with the pin at VDD} 660 -170 0 0 0.2 0.2 {}
T {Input buffers} -40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MPI1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=TM1}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=tm1b}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=VDD}
T {twice the NMOS for the weaker PMOS} 160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MNI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l13 lab=tm1b}
C {lab_pin.sym} -20 220 0 0 {name=l14 lab=TM1}
C {lab_pin.sym} 20 250 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l16 lab=VSS}
T {minimum drive, static inputs} 160 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=MPB1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 480 100 0 0 {name=l18 lab=tm1b}
C {lab_pin.sym} 520 130 0 1 {name=l19 lab=tm1buf}
C {lab_pin.sym} 520 100 0 1 {name=l20 lab=VDD}
T {twice the NMOS for the weaker PMOS} 660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 220 0 0 {name=MNB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 190 0 1 {name=l21 lab=tm1buf}
C {lab_pin.sym} 480 220 0 0 {name=l22 lab=tm1b}
C {lab_pin.sym} 520 250 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 220 0 1 {name=l24 lab=VSS}
T {minimum drive, static inputs} 660 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 100 0 0 {name=MPI0 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 980 100 0 0 {name=l26 lab=TM0}
C {lab_pin.sym} 1020 130 0 1 {name=l27 lab=tm0b}
C {lab_pin.sym} 1020 100 0 1 {name=l28 lab=VDD}
T {twice the NMOS for the weaker PMOS} 1160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 220 0 0 {name=MNI0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l29 lab=tm0b}
C {lab_pin.sym} 980 220 0 0 {name=l30 lab=TM0}
C {lab_pin.sym} 1020 250 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1020 220 0 1 {name=l32 lab=VSS}
T {minimum drive, static inputs} 1160 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=MPB0 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1480 100 0 0 {name=l34 lab=tm0b}
C {lab_pin.sym} 1520 130 0 1 {name=l35 lab=tm0buf}
C {lab_pin.sym} 1520 100 0 1 {name=l36 lab=VDD}
T {twice the NMOS for the weaker PMOS} 1660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 220 0 0 {name=MNB0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l37 lab=tm0buf}
C {lab_pin.sym} 1480 220 0 0 {name=l38 lab=tm0b}
C {lab_pin.sym} 1520 250 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1520 220 0 1 {name=l40 lab=VSS}
T {minimum drive, static inputs} 1660 200 0 0 0.2 0.2 {}
T {Decode} -40 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MPNRMA l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l42 lab=tm1b}
C {lab_pin.sym} 20 530 0 1 {name=l43 lab=nrmb}
C {lab_pin.sym} 20 500 0 1 {name=l44 lab=VDD}
T {static, size uncritical} 160 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 500 0 0 {name=MPNRMB l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 480 500 0 0 {name=l46 lab=tm0b}
C {lab_pin.sym} 520 530 0 1 {name=l47 lab=nrmb}
C {lab_pin.sym} 520 500 0 1 {name=l48 lab=VDD}
T {static, size uncritical} 660 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 620 0 0 {name=MNNRMA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l49 lab=nrmb}
C {lab_pin.sym} -20 620 0 0 {name=l50 lab=tm1b}
C {lab_pin.sym} 20 650 0 1 {name=l51 lab=nrmb_stack}
C {lab_pin.sym} 20 620 0 1 {name=l52 lab=VSS}
T {doubled for the series pair} 160 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 740 0 0 {name=MNNRMB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l53 lab=nrmb_stack}
C {lab_pin.sym} -20 740 0 0 {name=l54 lab=tm0b}
C {lab_pin.sym} 20 770 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 740 0 1 {name=l56 lab=VSS}
T {doubled for the series pair} 160 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 500 0 0 {name=MPLOA l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 980 500 0 0 {name=l58 lab=tm1b}
C {lab_pin.sym} 1020 530 0 1 {name=l59 lab=lob}
C {lab_pin.sym} 1020 500 0 1 {name=l60 lab=VDD}
T {static, size uncritical} 1160 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 500 0 0 {name=MPLOB l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1480 500 0 0 {name=l62 lab=tm0buf}
C {lab_pin.sym} 1520 530 0 1 {name=l63 lab=lob}
C {lab_pin.sym} 1520 500 0 1 {name=l64 lab=VDD}
T {static, size uncritical} 1660 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 620 0 0 {name=MNLOA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 590 0 1 {name=l65 lab=lob}
C {lab_pin.sym} 980 620 0 0 {name=l66 lab=tm1b}
C {lab_pin.sym} 1020 650 0 1 {name=l67 lab=lob_stack}
C {lab_pin.sym} 1020 620 0 1 {name=l68 lab=VSS}
T {doubled for the series pair} 1160 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 740 0 0 {name=MNLOB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 710 0 1 {name=l69 lab=lob_stack}
C {lab_pin.sym} 980 740 0 0 {name=l70 lab=tm0buf}
C {lab_pin.sym} 1020 770 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1020 740 0 1 {name=l72 lab=VSS}
T {doubled for the series pair} 1160 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 500 0 0 {name=MPHIA l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1980 500 0 0 {name=l74 lab=tm1buf}
C {lab_pin.sym} 2020 530 0 1 {name=l75 lab=hib}
C {lab_pin.sym} 2020 500 0 1 {name=l76 lab=VDD}
T {static, size uncritical} 2160 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 500 0 0 {name=MPHIB l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 470 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 2480 500 0 0 {name=l78 lab=tm0b}
C {lab_pin.sym} 2520 530 0 1 {name=l79 lab=hib}
C {lab_pin.sym} 2520 500 0 1 {name=l80 lab=VDD}
T {static, size uncritical} 2660 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 620 0 0 {name=MNHIA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 590 0 1 {name=l81 lab=hib}
C {lab_pin.sym} 1980 620 0 0 {name=l82 lab=tm1buf}
C {lab_pin.sym} 2020 650 0 1 {name=l83 lab=hib_stack}
C {lab_pin.sym} 2020 620 0 1 {name=l84 lab=VSS}
T {doubled for the series pair} 2160 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 740 0 0 {name=MNHIB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 710 0 1 {name=l85 lab=hib_stack}
C {lab_pin.sym} 1980 740 0 0 {name=l86 lab=tm0b}
C {lab_pin.sym} 2020 770 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2020 740 0 1 {name=l88 lab=VSS}
T {doubled for the series pair} 2160 720 0 0 0.2 0.2 {}
T {Output drivers} -40 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MPONRM l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l90 lab=nrmb}
C {lab_pin.sym} 20 1030 0 1 {name=l91 lab=nrm}
C {lab_pin.sym} 20 1000 0 1 {name=l92 lab=VDD}
T {static, size uncritical} 160 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1120 0 0 {name=MNONRM l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l93 lab=nrm}
C {lab_pin.sym} -20 1120 0 0 {name=l94 lab=nrmb}
C {lab_pin.sym} 20 1150 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 20 1120 0 1 {name=l96 lab=VSS}
T {drives about six switch gates} 160 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1000 0 0 {name=MPOLO l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 480 1000 0 0 {name=l98 lab=lob}
C {lab_pin.sym} 520 1030 0 1 {name=l99 lab=lo}
C {lab_pin.sym} 520 1000 0 1 {name=l100 lab=VDD}
T {static, size uncritical} 660 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1120 0 0 {name=MNOLO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1090 0 1 {name=l101 lab=lo}
C {lab_pin.sym} 480 1120 0 0 {name=l102 lab=lob}
C {lab_pin.sym} 520 1150 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 520 1120 0 1 {name=l104 lab=VSS}
T {drives about six switch gates} 660 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1000 0 0 {name=MPOHI l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 980 1000 0 0 {name=l106 lab=hib}
C {lab_pin.sym} 1020 1030 0 1 {name=l107 lab=hi}
C {lab_pin.sym} 1020 1000 0 1 {name=l108 lab=VDD}
T {static, size uncritical} 1160 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1120 0 0 {name=MNOHI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1090 0 1 {name=l109 lab=hi}
C {lab_pin.sym} 980 1120 0 0 {name=l110 lab=hib}
C {lab_pin.sym} 1020 1150 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1020 1120 0 1 {name=l112 lab=VSS}
T {drives about six switch gates} 1160 1100 0 0 0.2 0.2 {}
T {Wire loads} -40 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=CNRM model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l113 lab=nrm}
C {lab_pin.sym} 0 1430 0 1 {name=l114 lab=VSS}
T {line to six switches} 30 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1400 0 0 {name=CNRMB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 1370 0 1 {name=l115 lab=nrmb}
C {lab_pin.sym} 300 1430 0 1 {name=l116 lab=VSS}
T {line to six switches} 330 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1400 0 0 {name=CLO model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 1370 0 1 {name=l117 lab=lo}
C {lab_pin.sym} 600 1430 0 1 {name=l118 lab=VSS}
T {line to six switches} 630 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1400 0 0 {name=CLOB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 1370 0 1 {name=l119 lab=lob}
C {lab_pin.sym} 900 1430 0 1 {name=l120 lab=VSS}
T {line to six switches} 930 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1400 0 0 {name=CHI model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 1 {name=l121 lab=hi}
C {lab_pin.sym} 1200 1430 0 1 {name=l122 lab=VSS}
T {line to six switches} 1230 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1400 0 0 {name=CHIB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 1 {name=l123 lab=hib}
C {lab_pin.sym} 1500 1430 0 1 {name=l124 lab=VSS}
T {line to six switches} 1530 1390 0 0 0.2 0.2 {}
