v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA stage 1, partial positive feedback} -400 -1000 0 0 0.6 0.6 {}
T {M1, M2 and M3, M4 sit in isolated p-wells tied to s1, s2 and tail} -400 -940 0 0 0.3 0.3 {}
T {The wells are ports, because their junctions to the isolation are attached in the channel.} -400 -910 0 0 0.2 0.2 {}
C {ipin.sym} -400 -880 0 0 {name=p1 lab=inp_s}
C {ipin.sym} -400 -850 0 0 {name=p2 lab=inn_s}
C {opin.sym} -380 -820 0 0 {name=p3 lab=x}
C {ipin.sym} -400 -790 0 0 {name=p4 lab=nbias}
C {iopin.sym} -400 -760 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -730 0 0 {name=p6 lab=VSS}
C {iopin.sym} -400 -700 0 0 {name=p7 lab=s1}
C {iopin.sym} -400 -670 0 0 {name=p8 lab=s2}
C {iopin.sym} -400 -640 0 0 {name=p9 lab=tail}

T {diode loads} 0 -740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -640 0 0 {name=M7 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -640 0 0 {name=l2 lab=d1}
C {lab_pin.sym} 20 -610 0 1 {name=l3 lab=d1}
C {lab_pin.sym} 20 -640 0 1 {name=l4 lab=VDD}
T {2.3 uA with the load sink, small gate area for a high d1 pole} 70 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -480 0 0 {name=M8 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 -480 0 0 {name=l6 lab=d2}
C {lab_pin.sym} 20 -450 0 1 {name=l7 lab=d2}
C {lab_pin.sym} 20 -480 0 1 {name=l8 lab=VDD}
T {matches M7} 70 -505 0 0 0.2 0.2 {}

T {cross-coupled loads} 600 -740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -640 0 0 {name=M5 l=1u w=5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -670 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 580 -640 0 0 {name=l10 lab=d2}
C {lab_pin.sym} 620 -610 0 1 {name=l11 lab=d1}
C {lab_pin.sym} 620 -640 0 1 {name=l12 lab=VDD}
T {0.5 of M7 by size, iD5/iD7 about 0.45 by current; 0.65 of M7 latched at slow_cold} 670 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -480 0 0 {name=M6 l=1u w=5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -510 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -480 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 620 -450 0 1 {name=l15 lab=d2}
C {lab_pin.sym} 620 -480 0 1 {name=l16 lab=VDD}
T {matches M5} 670 -505 0 0 0.2 0.2 {}
T {two fingers each, drawn in common centroid} 670 -485 0 0 0.2 0.2 {}

T {input pair, source follower inputs near 1.9 V} 0 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -240 0 0 {name=M1 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l17 lab=d1}
C {lab_pin.sym} -20 -240 0 0 {name=l18 lab=inp_s}
C {lab_pin.sym} 20 -210 0 1 {name=l19 lab=s1}
C {lab_pin.sym} 20 -240 0 1 {name=l20 lab=s1}
T {40 um2 for flicker noise, weak inversion at 0.68 uA, body at own source} 70 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=M2 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l21 lab=d2}
C {lab_pin.sym} -20 -80 0 0 {name=l22 lab=inn_s}
C {lab_pin.sym} 20 -50 0 1 {name=l23 lab=s2}
C {lab_pin.sym} 20 -80 0 1 {name=l24 lab=s2}
T {matches M1} 70 -105 0 0 0.2 0.2 {}

T {cross-coupled pair} 600 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -240 0 0 {name=M3 l=1.25u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l25 lab=s1}
C {lab_pin.sym} 580 -240 0 0 {name=l26 lab=s2}
C {lab_pin.sym} 620 -210 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 620 -240 0 1 {name=l28 lab=tail}
T {40 um2 for flicker noise, iD3/iD1 = 0.8 set by the bleeds} 670 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -80 0 0 {name=M4 l=1.25u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -110 0 1 {name=l29 lab=s2}
C {lab_pin.sym} 580 -80 0 0 {name=l30 lab=s1}
C {lab_pin.sym} 620 -50 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 620 -80 0 1 {name=l32 lab=tail}
T {matches M3} 670 -105 0 0 0.2 0.2 {}

T {bleeds and tail} 0 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MB1 l=48u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l33 lab=s1}
C {lab_pin.sym} -20 160 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 20 190 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l36 lab=VSS}
T {IB = IA / 8 = 125 nA, one reference finger at 1.6 times its L, strong inversion for low noise} 70 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MB2 l=48u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l37 lab=s2}
C {lab_pin.sym} -20 320 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} 20 350 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=l40 lab=VSS}
T {matches MB1} 70 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 160 0 0 {name=MT l=30u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 580 160 0 0 {name=l42 lab=nbias}
C {lab_pin.sym} 620 190 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 620 160 0 1 {name=l44 lab=VSS}
T {IA = 1 uA, copy of the reference diode} 670 135 0 0 0.2 0.2 {}

T {K = 0.1 output mirrors} 1200 -740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -640 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -670 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1180 -640 0 0 {name=l46 lab=d1}
C {lab_pin.sym} 1220 -610 0 1 {name=l47 lab=x}
C {lab_pin.sym} 1220 -640 0 1 {name=l48 lab=VDD}
T {0.1 of M7, sources K iD7 into x} 1270 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -480 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -510 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 -480 0 0 {name=l50 lab=d2}
C {lab_pin.sym} 1220 -450 0 1 {name=l51 lab=dm}
C {lab_pin.sym} 1220 -480 0 1 {name=l52 lab=VDD}
T {0.1 of M8} 1270 -505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -240 0 0 {name=MN1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l53 lab=dm}
C {lab_pin.sym} 1180 -240 0 0 {name=l54 lab=dm}
C {lab_pin.sym} 1220 -210 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 -240 0 1 {name=l56 lab=VSS}
T {long enough for output resistance at x, dm pole near 10 MHz} 1270 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -80 0 0 {name=MN2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 1 {name=l57 lab=x}
C {lab_pin.sym} 1180 -80 0 0 {name=l58 lab=dm}
C {lab_pin.sym} 1220 -50 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 -80 0 1 {name=l60 lab=VSS}
T {matches MN1, sinks K iD8 from x} 1270 -105 0 0 0.2 0.2 {}

T {load sinks} 1800 -740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -640 0 0 {name=ML1 l=30u w=13u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -670 0 1 {name=l67 lab=d1}
C {lab_pin.sym} 1780 -640 0 0 {name=l68 lab=nbias}
C {lab_pin.sym} 1820 -610 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1820 -640 0 1 {name=l70 lab=VSS}
T {2.6 uA, 13 reference fingers, keeps M7 on when the pair is fully steered} 1870 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -480 0 0 {name=ML2 l=30u w=13u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -510 0 1 {name=l71 lab=d2}
C {lab_pin.sym} 1780 -480 0 0 {name=l72 lab=nbias}
C {lab_pin.sym} 1820 -450 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1820 -480 0 1 {name=l74 lab=VSS}
T {matches ML1} 1870 -505 0 0 0.2 0.2 {}
