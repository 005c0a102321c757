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
C {iopin.sym} -400 -220 0 0 {name=p7 lab=itn}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p6 lab=VSS}
T {Every ratio below is a count of parallel units of one size, and only the feed uses the reference's 1u/60u unit. The PMOS mirror turns the feed around, since an NMOS diode cannot be fed from an NMOS sink.} -400 -150 0 0 0.2 0.2 {}
T {10 uA} -40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 50 0 0 {name=MHC l=6u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l1 lab=ihi}
C {lab_pin.sym} -20 50 0 0 {name=l2 lab=ncas}
C {lab_pin.sym} 20 80 0 1 {name=l3 lab=high_source}
C {lab_pin.sym} 20 50 0 1 {name=l4 lab=VSS}
T {cascode, holds 10 uA down to 1.1 V} 160 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MH l=60u w=100u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=high_source}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {10 uA, a hundred units of the reference's 1u/60u in parallel} 160 180 0 0 0.2 0.2 {}
T {Feed, 1 uA} -40 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 430 0 0 {name=MFC l=30u w=10u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 400 0 1 {name=l9 lab=mirror_gate}
C {lab_pin.sym} -20 430 0 0 {name=l10 lab=ncas}
C {lab_pin.sym} 20 460 0 1 {name=l11 lab=feed_source}
C {lab_pin.sym} 20 430 0 1 {name=l12 lab=VSS}
T {cascode at the reference density, so the feed drain sits at the reference drain} 160 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 580 0 0 {name=MF l=60u w=10u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l13 lab=feed_source}
C {lab_pin.sym} -20 580 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 20 610 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 580 0 1 {name=l16 lab=VSS}
T {ten units of 1u/60u, a copy of the reference; one unit alone would add 0.55 % of spread (0.46 % threshold, 0.3 % from the 3 nm width spread), ten add 0.16 %} 160 560 0 0 0.2 0.2 {}
T {PMOS mirror, 1u/100u units} -40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPD l=100u w=30u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=mirror_gate}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=mirror_gate}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VDD}
T {diode, thirty units at 33 nA each} 160 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 950 0 0 {name=MPL l=100u w=3u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 920 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 950 0 0 {name=l22 lab=mirror_gate}
C {lab_pin.sym} 20 980 0 1 {name=l23 lab=low_gate}
C {lab_pin.sym} 20 950 0 1 {name=l24 lab=VDD}
T {100 nA into the 100 nA mirror, three units; L 100 um keeps them in strong inversion, where the spread falls with length (0.13 %)} 160 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MPT l=100u w=3u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 1100 0 0 {name=l26 lab=mirror_gate}
C {lab_pin.sym} 20 1130 0 1 {name=l27 lab=ten_gate}
C {lab_pin.sym} 20 1100 0 1 {name=l28 lab=VDD}
T {100 nA into the 10 nA mirror, as MPL} 160 1080 0 0 0.2 0.2 {}
T {100 nA, 1u/200u units} -40 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1330 0 0 {name=MLDC l=3u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1300 0 1 {name=l29 lab=low_gate}
C {lab_pin.sym} -20 1330 0 0 {name=l30 lab=ncas}
C {lab_pin.sym} 20 1360 0 1 {name=l31 lab=low_diode_source}
C {lab_pin.sym} 20 1330 0 1 {name=l32 lab=VSS}
T {cascode of the diode, same size and current as MLC, so both mirror drains sit at one voltage} 160 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1480 0 0 {name=MLD l=200u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1450 0 1 {name=l33 lab=low_diode_source}
C {lab_pin.sym} -20 1480 0 0 {name=l34 lab=low_gate}
C {lab_pin.sym} 20 1510 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 1480 0 1 {name=l36 lab=VSS}
T {diode, three units as ML} 160 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1330 0 0 {name=MLC l=3u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1300 0 1 {name=l37 lab=ilo}
C {lab_pin.sym} 280 1330 0 0 {name=l38 lab=ncas}
C {lab_pin.sym} 320 1360 0 1 {name=l39 lab=low_source}
C {lab_pin.sym} 320 1330 0 1 {name=l40 lab=VSS}
T {cascode, holds 100 nA from 0.6 V to 2.5 V} 460 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1480 0 0 {name=ML l=200u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1450 0 1 {name=l41 lab=low_source}
C {lab_pin.sym} 280 1480 0 0 {name=l42 lab=low_gate}
C {lab_pin.sym} 320 1510 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 320 1480 0 1 {name=l44 lab=VSS}
T {three units of 1u/200u at 33 nA, 0.17 % of spread each for ML and MLD; the single 1u/60u unit of the reference gave 0.63 % in all} 460 1460 0 0 0.2 0.2 {}
T {10 nA, 1u/400u units} -40 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1710 0 0 {name=MTDC l=3u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1680 0 1 {name=l45 lab=ten_gate}
C {lab_pin.sym} -20 1710 0 0 {name=l46 lab=ncas}
C {lab_pin.sym} 20 1740 0 1 {name=l47 lab=ten_diode_source}
C {lab_pin.sym} 20 1710 0 1 {name=l48 lab=VSS}
T {cascode of the diode at the density of MTC} 160 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1860 0 0 {name=MTD l=400u w=20u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l49 lab=ten_diode_source}
C {lab_pin.sym} -20 1860 0 0 {name=l50 lab=ten_gate}
C {lab_pin.sym} 20 1890 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 1860 0 1 {name=l52 lab=VSS}
T {diode, twenty units at 5 nA each} 160 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1710 0 0 {name=MTC l=30u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1680 0 1 {name=l53 lab=itn}
C {lab_pin.sym} 280 1710 0 0 {name=l54 lab=ncas}
C {lab_pin.sym} 320 1740 0 1 {name=l55 lab=ten_source}
C {lab_pin.sym} 320 1710 0 1 {name=l56 lab=VSS}
T {cascode, holds 10 nA from 0.6 V to 2.5 V} 460 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1860 0 0 {name=MT l=400u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1830 0 1 {name=l57 lab=ten_source}
C {lab_pin.sym} 280 1860 0 0 {name=l58 lab=ten_gate}
C {lab_pin.sym} 320 1890 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 320 1860 0 1 {name=l60 lab=VSS}
T {two units of 1u/400u, 0.28 % of spread. At a fixed current the spread falls with length, hardly with width; two units keep the 3 nm width spread at 0.15 %} 460 1840 0 0 0.2 0.2 {}
T {Wire loads} -40 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2110 0 0 {name=CHI model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2080 0 1 {name=l61 lab=ihi}
C {lab_pin.sym} 0 2140 0 1 {name=l62 lab=VSS}
T {line to the steering switches} 30 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 2110 0 0 {name=CLO model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 2080 0 1 {name=l63 lab=ilo}
C {lab_pin.sym} 300 2140 0 1 {name=l64 lab=VSS}
T {line to the steering switches} 330 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 2110 0 0 {name=CTN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 2080 0 1 {name=l65 lab=itn}
C {lab_pin.sym} 600 2140 0 1 {name=l66 lab=VSS}
T {line to the steering switches} 630 2100 0 0 0.2 0.2 {}
