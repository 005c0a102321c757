v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mode decoder} 0 -400 0 0 0.5 0.5 {}
C {ipin.sym} -400 -340 0 0 {name=p1 lab=LOG}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=TM1}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=TM0}
C {opin.sym} -400 -280 0 0 {name=p4 lab=nrm}
C {opin.sym} -400 -260 0 0 {name=p5 lab=nrmb}
C {opin.sym} -400 -240 0 0 {name=p6 lab=lo}
C {opin.sym} -400 -220 0 0 {name=p7 lab=lob}
C {opin.sym} -400 -200 0 0 {name=p8 lab=hi}
C {opin.sym} -400 -180 0 0 {name=p9 lab=hib}
C {opin.sym} -400 -160 0 0 {name=p10 lab=tn}
C {opin.sym} -400 -140 0 0 {name=p11 lab=tnb}
C {opin.sym} -400 -120 0 0 {name=p12 lab=lin}
C {opin.sym} -400 -100 0 0 {name=p13 lab=linb}
C {iopin.sym} -400 -80 0 0 {name=p14 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p15 lab=VSS}
T {Open pin pull-downs} -40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=MPDLOG l=200u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=LOG}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=VSS}
T {L 200 um, twice the current of 400 um (0.2 to 0.3 uA at VDD): with 400 um the channel's .dc supply ramp stopped at 0.2 V of VDD} 160 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -150 0 0 {name=MPD1 l=200u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l5 lab=TM1}
C {lab_pin.sym} 480 -150 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 520 -120 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 520 -150 0 1 {name=l8 lab=VSS}
T {L 200 um, twice the current of 400 um (0.2 to 0.3 uA at VDD): with 400 um the channel's .dc supply ramp stopped at 0.2 V of VDD} 660 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -150 0 0 {name=MPD0 l=200u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 1 {name=l9 lab=TM0}
C {lab_pin.sym} 980 -150 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 1020 -120 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1020 -150 0 1 {name=l12 lab=VSS}
T {L 200 um, twice the current of 400 um (0.2 to 0.3 uA at VDD): with 400 um the channel's .dc supply ramp stopped at 0.2 V of VDD} 1160 -170 0 0 0.2 0.2 {}
T {Input buffers} -40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MPILOG l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=LOG}
C {lab_pin.sym} 20 130 0 1 {name=l15 lab=logb}
C {lab_pin.sym} 20 100 0 1 {name=l16 lab=VDD}
T {twice the NMOS for the weaker PMOS} 160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MNILOG l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=logb}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=LOG}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=VSS}
T {minimum drive, static inputs} 160 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=MPBLOG l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 480 100 0 0 {name=l22 lab=logb}
C {lab_pin.sym} 520 130 0 1 {name=l23 lab=logbuf}
C {lab_pin.sym} 520 100 0 1 {name=l24 lab=VDD}
T {twice the NMOS for the weaker PMOS} 660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 220 0 0 {name=MNBLOG l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 190 0 1 {name=l25 lab=logbuf}
C {lab_pin.sym} 480 220 0 0 {name=l26 lab=logb}
C {lab_pin.sym} 520 250 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 520 220 0 1 {name=l28 lab=VSS}
T {minimum drive, static inputs} 660 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 100 0 0 {name=MPI1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 980 100 0 0 {name=l30 lab=TM1}
C {lab_pin.sym} 1020 130 0 1 {name=l31 lab=tm1b}
C {lab_pin.sym} 1020 100 0 1 {name=l32 lab=VDD}
T {twice the NMOS for the weaker PMOS} 1160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 220 0 0 {name=MNI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l33 lab=tm1b}
C {lab_pin.sym} 980 220 0 0 {name=l34 lab=TM1}
C {lab_pin.sym} 1020 250 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1020 220 0 1 {name=l36 lab=VSS}
T {minimum drive, static inputs} 1160 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=MPB1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1480 100 0 0 {name=l38 lab=tm1b}
C {lab_pin.sym} 1520 130 0 1 {name=l39 lab=tm1buf}
C {lab_pin.sym} 1520 100 0 1 {name=l40 lab=VDD}
T {twice the NMOS for the weaker PMOS} 1660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 220 0 0 {name=MNB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l41 lab=tm1buf}
C {lab_pin.sym} 1480 220 0 0 {name=l42 lab=tm1b}
C {lab_pin.sym} 1520 250 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1520 220 0 1 {name=l44 lab=VSS}
T {minimum drive, static inputs} 1660 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 100 0 0 {name=MPI0 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1980 100 0 0 {name=l46 lab=TM0}
C {lab_pin.sym} 2020 130 0 1 {name=l47 lab=tm0b}
C {lab_pin.sym} 2020 100 0 1 {name=l48 lab=VDD}
T {twice the NMOS for the weaker PMOS} 2160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 220 0 0 {name=MNI0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 190 0 1 {name=l49 lab=tm0b}
C {lab_pin.sym} 1980 220 0 0 {name=l50 lab=TM0}
C {lab_pin.sym} 2020 250 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2020 220 0 1 {name=l52 lab=VSS}
T {minimum drive, static inputs} 2160 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 100 0 0 {name=MPB0 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 70 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 2480 100 0 0 {name=l54 lab=tm0b}
C {lab_pin.sym} 2520 130 0 1 {name=l55 lab=tm0buf}
C {lab_pin.sym} 2520 100 0 1 {name=l56 lab=VDD}
T {twice the NMOS for the weaker PMOS} 2660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 220 0 0 {name=MNB0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 190 0 1 {name=l57 lab=tm0buf}
C {lab_pin.sym} 2480 220 0 0 {name=l58 lab=tm0b}
C {lab_pin.sym} 2520 250 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 2520 220 0 1 {name=l60 lab=VSS}
T {minimum drive, static inputs} 2660 200 0 0 0.2 0.2 {}
T {Decode} -40 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MPNRMA l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l62 lab=tm1b}
C {lab_pin.sym} 20 530 0 1 {name=l63 lab=nrmb}
C {lab_pin.sym} 20 500 0 1 {name=l64 lab=VDD}
T {static, size uncritical} 160 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 500 0 0 {name=MPNRMB l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 480 500 0 0 {name=l66 lab=tm0b}
C {lab_pin.sym} 520 530 0 1 {name=l67 lab=nrmb}
C {lab_pin.sym} 520 500 0 1 {name=l68 lab=VDD}
T {static, size uncritical} 660 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 620 0 0 {name=MNNRMA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l69 lab=nrmb}
C {lab_pin.sym} -20 620 0 0 {name=l70 lab=tm1b}
C {lab_pin.sym} 20 650 0 1 {name=l71 lab=nrmb_stack}
C {lab_pin.sym} 20 620 0 1 {name=l72 lab=VSS}
T {doubled for the series pair} 160 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 740 0 0 {name=MNNRMB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l73 lab=nrmb_stack}
C {lab_pin.sym} -20 740 0 0 {name=l74 lab=tm0b}
C {lab_pin.sym} 20 770 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 740 0 1 {name=l76 lab=VSS}
T {doubled for the series pair} 160 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 500 0 0 {name=MPLOA l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 980 500 0 0 {name=l78 lab=logb}
C {lab_pin.sym} 1020 530 0 1 {name=l79 lab=lob_mid}
C {lab_pin.sym} 1020 500 0 1 {name=l80 lab=VDD}
T {twice for the series pair of PMOS} 1160 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 500 0 0 {name=MPLOB l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1480 500 0 0 {name=l82 lab=tm1b}
C {lab_pin.sym} 1520 530 0 1 {name=l83 lab=lob_mid}
C {lab_pin.sym} 1520 500 0 1 {name=l84 lab=VDD}
T {twice for the series pair of PMOS} 1660 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 500 0 0 {name=MPLOC l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1980 500 0 0 {name=l86 lab=tm0buf}
C {lab_pin.sym} 2020 530 0 1 {name=l87 lab=lob_mid}
C {lab_pin.sym} 2020 500 0 1 {name=l88 lab=VDD}
T {twice for the series pair of PMOS} 2160 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 620 0 0 {name=MPLOD l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 590 0 1 {name=l89 lab=lob_mid}
C {lab_pin.sym} 980 620 0 0 {name=l90 lab=logbuf}
C {lab_pin.sym} 1020 650 0 1 {name=l91 lab=lob}
C {lab_pin.sym} 1020 620 0 1 {name=l92 lab=VDD}
T {twice for the series pair of PMOS} 1160 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 620 0 0 {name=MPLOE l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 590 0 1 {name=l93 lab=lob_mid}
C {lab_pin.sym} 1480 620 0 0 {name=l94 lab=tm1buf}
C {lab_pin.sym} 1520 650 0 1 {name=l95 lab=lob}
C {lab_pin.sym} 1520 620 0 1 {name=l96 lab=VDD}
T {twice for the series pair of PMOS} 1660 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 620 0 0 {name=MPLOF l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 590 0 1 {name=l97 lab=lob_mid}
C {lab_pin.sym} 1980 620 0 0 {name=l98 lab=tm0b}
C {lab_pin.sym} 2020 650 0 1 {name=l99 lab=lob}
C {lab_pin.sym} 2020 620 0 1 {name=l100 lab=VDD}
T {twice for the series pair of PMOS} 2160 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 740 0 0 {name=MNLOA l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 710 0 1 {name=l101 lab=lob}
C {lab_pin.sym} 980 740 0 0 {name=l102 lab=logb}
C {lab_pin.sym} 1020 770 0 1 {name=l103 lab=lob_lin1}
C {lab_pin.sym} 1020 740 0 1 {name=l104 lab=VSS}
T {tripled for the stack of three} 1160 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 860 0 0 {name=MNLOB l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 830 0 1 {name=l105 lab=lob_lin1}
C {lab_pin.sym} 980 860 0 0 {name=l106 lab=tm1b}
C {lab_pin.sym} 1020 890 0 1 {name=l107 lab=lob_lin2}
C {lab_pin.sym} 1020 860 0 1 {name=l108 lab=VSS}
T {tripled for the stack of three} 1160 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 980 0 0 {name=MNLOC l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 950 0 1 {name=l109 lab=lob_lin2}
C {lab_pin.sym} 980 980 0 0 {name=l110 lab=tm0buf}
C {lab_pin.sym} 1020 1010 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1020 980 0 1 {name=l112 lab=VSS}
T {tripled for the stack of three} 1160 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 740 0 0 {name=MNLOD l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 710 0 1 {name=l113 lab=lob}
C {lab_pin.sym} 1480 740 0 0 {name=l114 lab=logbuf}
C {lab_pin.sym} 1520 770 0 1 {name=l115 lab=lob_log1}
C {lab_pin.sym} 1520 740 0 1 {name=l116 lab=VSS}
T {tripled for the stack of three} 1660 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 860 0 0 {name=MNLOE l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 830 0 1 {name=l117 lab=lob_log1}
C {lab_pin.sym} 1480 860 0 0 {name=l118 lab=tm1buf}
C {lab_pin.sym} 1520 890 0 1 {name=l119 lab=lob_log2}
C {lab_pin.sym} 1520 860 0 1 {name=l120 lab=VSS}
T {tripled for the stack of three} 1660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 980 0 0 {name=MNLOF l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 950 0 1 {name=l121 lab=lob_log2}
C {lab_pin.sym} 1480 980 0 0 {name=l122 lab=tm0b}
C {lab_pin.sym} 1520 1010 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1520 980 0 1 {name=l124 lab=VSS}
T {tripled for the stack of three} 1660 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 500 0 0 {name=MPHIA l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 470 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 2480 500 0 0 {name=l126 lab=logb}
C {lab_pin.sym} 2520 530 0 1 {name=l127 lab=hib}
C {lab_pin.sym} 2520 500 0 1 {name=l128 lab=VDD}
T {static, size uncritical} 2660 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 500 0 0 {name=MPHIB l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 470 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 2980 500 0 0 {name=l130 lab=tm1buf}
C {lab_pin.sym} 3020 530 0 1 {name=l131 lab=hib}
C {lab_pin.sym} 3020 500 0 1 {name=l132 lab=VDD}
T {static, size uncritical} 3160 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 500 0 0 {name=MPHIC l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 470 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 3480 500 0 0 {name=l134 lab=tm0b}
C {lab_pin.sym} 3520 530 0 1 {name=l135 lab=hib}
C {lab_pin.sym} 3520 500 0 1 {name=l136 lab=VDD}
T {static, size uncritical} 3660 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 620 0 0 {name=MNHIA l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 590 0 1 {name=l137 lab=hib}
C {lab_pin.sym} 2480 620 0 0 {name=l138 lab=logb}
C {lab_pin.sym} 2520 650 0 1 {name=l139 lab=hib_stack1}
C {lab_pin.sym} 2520 620 0 1 {name=l140 lab=VSS}
T {tripled for the stack of three} 2660 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 740 0 0 {name=MNHIB l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 710 0 1 {name=l141 lab=hib_stack1}
C {lab_pin.sym} 2480 740 0 0 {name=l142 lab=tm1buf}
C {lab_pin.sym} 2520 770 0 1 {name=l143 lab=hib_stack2}
C {lab_pin.sym} 2520 740 0 1 {name=l144 lab=VSS}
T {tripled for the stack of three} 2660 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 860 0 0 {name=MNHIC l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 830 0 1 {name=l145 lab=hib_stack2}
C {lab_pin.sym} 2480 860 0 0 {name=l146 lab=tm0b}
C {lab_pin.sym} 2520 890 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 2520 860 0 1 {name=l148 lab=VSS}
T {tripled for the stack of three} 2660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 500 0 0 {name=MPTNA l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 470 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 3980 500 0 0 {name=l150 lab=logbuf}
C {lab_pin.sym} 4020 530 0 1 {name=l151 lab=tnb}
C {lab_pin.sym} 4020 500 0 1 {name=l152 lab=VDD}
T {static, size uncritical} 4160 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 500 0 0 {name=MPTNB l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 470 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 4480 500 0 0 {name=l154 lab=tm1b}
C {lab_pin.sym} 4520 530 0 1 {name=l155 lab=tnb}
C {lab_pin.sym} 4520 500 0 1 {name=l156 lab=VDD}
T {static, size uncritical} 4660 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 500 0 0 {name=MPTNC l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 470 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 4980 500 0 0 {name=l158 lab=tm0buf}
C {lab_pin.sym} 5020 530 0 1 {name=l159 lab=tnb}
C {lab_pin.sym} 5020 500 0 1 {name=l160 lab=VDD}
T {static, size uncritical} 5160 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 620 0 0 {name=MNTNA l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 590 0 1 {name=l161 lab=tnb}
C {lab_pin.sym} 3980 620 0 0 {name=l162 lab=logbuf}
C {lab_pin.sym} 4020 650 0 1 {name=l163 lab=tnb_stack1}
C {lab_pin.sym} 4020 620 0 1 {name=l164 lab=VSS}
T {tripled for the stack of three} 4160 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 740 0 0 {name=MNTNB l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 710 0 1 {name=l165 lab=tnb_stack1}
C {lab_pin.sym} 3980 740 0 0 {name=l166 lab=tm1b}
C {lab_pin.sym} 4020 770 0 1 {name=l167 lab=tnb_stack2}
C {lab_pin.sym} 4020 740 0 1 {name=l168 lab=VSS}
T {tripled for the stack of three} 4160 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 860 0 0 {name=MNTNC l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 830 0 1 {name=l169 lab=tnb_stack2}
C {lab_pin.sym} 3980 860 0 0 {name=l170 lab=tm0buf}
C {lab_pin.sym} 4020 890 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 4020 860 0 1 {name=l172 lab=VSS}
T {tripled for the stack of three} 4160 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 500 0 0 {name=MPLIN l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 470 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 5480 500 0 0 {name=l174 lab=logb}
C {lab_pin.sym} 5520 530 0 1 {name=l175 lab=linb}
C {lab_pin.sym} 5520 500 0 1 {name=l176 lab=VDD}
T {twice the NMOS for the weaker PMOS} 5660 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5500 620 0 0 {name=MNLIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 590 0 1 {name=l177 lab=linb}
C {lab_pin.sym} 5480 620 0 0 {name=l178 lab=logb}
C {lab_pin.sym} 5520 650 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 5520 620 0 1 {name=l180 lab=VSS}
T {static, size uncritical} 5660 600 0 0 0.2 0.2 {}
T {Output drivers} -40 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MPONRM l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l182 lab=nrmb}
C {lab_pin.sym} 20 1230 0 1 {name=l183 lab=nrm}
C {lab_pin.sym} 20 1200 0 1 {name=l184 lab=VDD}
T {static, size uncritical} 160 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=MNONRM l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l185 lab=nrm}
C {lab_pin.sym} -20 1320 0 0 {name=l186 lab=nrmb}
C {lab_pin.sym} 20 1350 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 20 1320 0 1 {name=l188 lab=VSS}
T {drives about six switch gates} 160 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1200 0 0 {name=MPOLO l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 480 1200 0 0 {name=l190 lab=lob}
C {lab_pin.sym} 520 1230 0 1 {name=l191 lab=lo}
C {lab_pin.sym} 520 1200 0 1 {name=l192 lab=VDD}
T {static, size uncritical} 660 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1320 0 0 {name=MNOLO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1290 0 1 {name=l193 lab=lo}
C {lab_pin.sym} 480 1320 0 0 {name=l194 lab=lob}
C {lab_pin.sym} 520 1350 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 520 1320 0 1 {name=l196 lab=VSS}
T {drives about six switch gates} 660 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1200 0 0 {name=MPOHI l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 980 1200 0 0 {name=l198 lab=hib}
C {lab_pin.sym} 1020 1230 0 1 {name=l199 lab=hi}
C {lab_pin.sym} 1020 1200 0 1 {name=l200 lab=VDD}
T {static, size uncritical} 1160 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1320 0 0 {name=MNOHI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1290 0 1 {name=l201 lab=hi}
C {lab_pin.sym} 980 1320 0 0 {name=l202 lab=hib}
C {lab_pin.sym} 1020 1350 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 1020 1320 0 1 {name=l204 lab=VSS}
T {drives about six switch gates} 1160 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1200 0 0 {name=MPOTN l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 1480 1200 0 0 {name=l206 lab=tnb}
C {lab_pin.sym} 1520 1230 0 1 {name=l207 lab=tn}
C {lab_pin.sym} 1520 1200 0 1 {name=l208 lab=VDD}
T {static, size uncritical} 1660 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1320 0 0 {name=MNOTN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1290 0 1 {name=l209 lab=tn}
C {lab_pin.sym} 1480 1320 0 0 {name=l210 lab=tnb}
C {lab_pin.sym} 1520 1350 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 1520 1320 0 1 {name=l212 lab=VSS}
T {drives about six switch gates} 1660 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1200 0 0 {name=MPOLIN l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 1980 1200 0 0 {name=l214 lab=linb}
C {lab_pin.sym} 2020 1230 0 1 {name=l215 lab=lin}
C {lab_pin.sym} 2020 1200 0 1 {name=l216 lab=VDD}
T {static, size uncritical} 2160 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1320 0 0 {name=MNOLIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1290 0 1 {name=l217 lab=lin}
C {lab_pin.sym} 1980 1320 0 0 {name=l218 lab=linb}
C {lab_pin.sym} 2020 1350 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 2020 1320 0 1 {name=l220 lab=VSS}
T {static, a slow edge into the Rf T is fine} 2160 1300 0 0 0.2 0.2 {}
T {Wire loads} -40 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=CNRM model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=l221 lab=nrm}
C {lab_pin.sym} 0 1630 0 1 {name=l222 lab=VSS}
T {line to six switches} 30 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1600 0 0 {name=CNRMB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 1570 0 1 {name=l223 lab=nrmb}
C {lab_pin.sym} 300 1630 0 1 {name=l224 lab=VSS}
T {line to six switches} 330 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1600 0 0 {name=CLO model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 1570 0 1 {name=l225 lab=lo}
C {lab_pin.sym} 600 1630 0 1 {name=l226 lab=VSS}
T {line to six switches} 630 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1600 0 0 {name=CLOB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 1570 0 1 {name=l227 lab=lob}
C {lab_pin.sym} 900 1630 0 1 {name=l228 lab=VSS}
T {line to six switches} 930 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1600 0 0 {name=CHI model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 1 {name=l229 lab=hi}
C {lab_pin.sym} 1200 1630 0 1 {name=l230 lab=VSS}
T {line to six switches} 1230 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1600 0 0 {name=CHIB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 1 {name=l231 lab=hib}
C {lab_pin.sym} 1500 1630 0 1 {name=l232 lab=VSS}
T {line to six switches} 1530 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1600 0 0 {name=CTN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 1570 0 1 {name=l233 lab=tn}
C {lab_pin.sym} 1800 1630 0 1 {name=l234 lab=VSS}
T {line to six switches} 1830 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1600 0 0 {name=CTNB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 1 {name=l235 lab=tnb}
C {lab_pin.sym} 2100 1630 0 1 {name=l236 lab=VSS}
T {line to six switches} 2130 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1600 0 0 {name=CLIN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 1570 0 1 {name=l237 lab=lin}
C {lab_pin.sym} 2400 1630 0 1 {name=l238 lab=VSS}
T {Rf T and gate select} 2430 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 1600 0 0 {name=CLINB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2700 1570 0 1 {name=l239 lab=linb}
C {lab_pin.sym} 2700 1630 0 1 {name=l240 lab=VSS}
T {Rf T and gate select} 2730 1590 0 0 0.2 0.2 {}
