v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TIA core} -400 -1000 0 0 0.6 0.6 {}
T {vo and fb are separate ports, joined as OUT by the channel} -400 -940 0 0 0.3 0.3 {}
C {ipin.sym} -400 -880 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -850 0 0 {name=p2 lab=inn}
C {opin.sym} -380 -820 0 0 {name=p3 lab=vo}
C {iopin.sym} -400 -790 0 0 {name=p4 lab=fb}
C {ipin.sym} -400 -760 0 0 {name=p5 lab=nbias}
C {ipin.sym} -400 -730 0 0 {name=p6 lab=pbias}
C {iopin.sym} -400 -700 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -670 0 0 {name=p8 lab=VSS}
C {iopin.sym} -400 -640 0 0 {name=p9 lab=s1}
C {iopin.sym} -400 -610 0 0 {name=p10 lab=s2}
C {iopin.sym} -400 -580 0 0 {name=p11 lab=tail}
C {iopin.sym} -400 -550 0 0 {name=p12 lab=inp_s}
C {iopin.sym} -400 -520 0 0 {name=p13 lab=inn_s}
C {iopin.sym} -400 -490 0 0 {name=p14 lab=rb}
C {ipin.sym} -400 -460 0 0 {name=p15 lab=VG}
C {iopin.sym} -400 -430 0 0 {name=p16 lab=VW}
C {ipin.sym} -400 -400 0 0 {name=p17 lab=VX}
C {iopin.sym} -400 -370 0 0 {name=p18 lab=VGR}
T {s1, s2, tail and the shifter n-wells inp_s and inn_s are ports for their junction loads} -400 -490 0 0 0.2 0.2 {}

T {level shifters} 0 -740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -640 0 0 {name=MCA l=12u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -640 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -610 0 1 {name=l3 lab=inp_s}
C {lab_pin.sym} 20 -640 0 1 {name=l4 lab=VDD}
T {1 uA, copy of the PMOS reference diode} 70 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -480 0 0 {name=MSA l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l5 lab=inp_s}
C {lab_pin.sym} -20 -480 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -450 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -480 0 1 {name=l8 lab=inp_s}
T {n-well at source, shifts 1.2 V up by one Vsg, 40 um2 for flicker noise} 70 -505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -640 0 0 {name=MCB l=12u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -670 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 580 -640 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 620 -610 0 1 {name=l11 lab=inn_s}
C {lab_pin.sym} 620 -640 0 1 {name=l12 lab=VDD}
T {matches MCA} 670 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -480 0 0 {name=MSB l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -510 0 1 {name=l13 lab=inn_s}
C {lab_pin.sym} 580 -480 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 620 -450 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 -480 0 1 {name=l16 lab=inn_s}
T {matches MSA} 670 -505 0 0 0.2 0.2 {}

T {stage 1} 0 -340 0 0 0.3 0.3 {}
C {ota_stage1.sym} 100 -200 0 0 {name=X1}
C {lab_pin.sym} 20 -240 0 0 {name=l17 lab=inp_s}
C {lab_pin.sym} 20 -220 0 0 {name=l18 lab=inn_s}
C {lab_pin.sym} 180 -200 0 1 {name=l19 lab=x}
C {lab_pin.sym} 20 -180 0 0 {name=l20 lab=nbias}
C {lab_pin.sym} 100 -280 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 100 -120 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 180 -180 0 1 {name=l75 lab=s1}
C {lab_pin.sym} 180 -160 0 1 {name=l76 lab=s2}
C {lab_pin.sym} 120 -120 0 1 {name=l77 lab=tail}

T {start-up} 600 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -240 0 0 {name=MSU l=2u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l23 lab=x}
C {lab_pin.sym} 580 -240 0 0 {name=l24 lab=inp}
C {lab_pin.sym} 620 -210 0 1 {name=l25 lab=inn}
C {lab_pin.sym} 620 -240 0 1 {name=l26 lab=VSS}
T {Pulls x low while inn is about 1 V below inp, which breaks the latched state with OUT at 0 V.} 670 -265 0 0 0.2 0.2 {}
T {Off with inn at VREF, body effect keeps its leakage into inn in the fA range.} 670 -245 0 0 0.2 0.2 {}

T {stage 2} 1200 -740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -640 0 0 {name=MP l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -670 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1180 -640 0 0 {name=l28 lab=x}
C {lab_pin.sym} 1220 -610 0 1 {name=l29 lab=vo}
C {lab_pin.sym} 1220 -640 0 1 {name=l30 lab=VDD}
T {near weak inversion at 20 uA for gm above 300 uS, output pole above 3 MHz on 12 pF} 1270 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -480 0 0 {name=MSK l=8u w=27u ng=27 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -510 0 1 {name=l31 lab=vo}
C {lab_pin.sym} 1180 -480 0 0 {name=l32 lab=nbias}
C {lab_pin.sym} 1220 -450 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1220 -480 0 1 {name=l34 lab=VSS}
T {about 20 uA, shorter L than the reference because its value is not critical} 1270 -505 0 0 0.2 0.2 {}

T {Miller compensation} 1200 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1200 -240 0 0 {name=RZ w=1u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -270 0 1 {name=l35 lab=vo}
C {lab_pin.sym} 1200 -210 0 1 {name=l36 lab=nz}
T {5 kOhm, near 1 / gm of MP} 1230 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -80 0 0 {name=CC1 model=cap_cmim w=60.53u l=60.53u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -110 0 1 {name=l71 lab=nz}
C {lab_pin.sym} 1200 -50 0 1 {name=l72 lab=x}
C {sg13g2_pr/cap_cmim.sym} 1300 -80 0 0 {name=CC2 model=cap_cmim w=60.53u l=60.53u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -110 0 1 {name=l73 lab=nz}
C {lab_pin.sym} 1300 -50 0 1 {name=l74 lab=x}
T {11 pF, loop crossover 170 to 190 kHz with M5 and M6 at 5u} 1360 -100 0 0 0.2 0.2 {}
T {two equal plates, each under the 5,625 um2 of one MIM device} 1360 -80 0 0 0.2 0.2 {}

T {linear feedback, bottom on rb, joined to inn by the channel's T in the linear range} 1800 -740 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1800 -640 0 0 {name=RF1 w=1u l=23.92u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -670 0 1 {name=l51 lab=fb}
C {lab_pin.sym} 1800 -610 0 1 {name=l52 lab=rf1}
C {sg13g2_pr/rppd.sym} 1860 -640 0 0 {name=RF2 w=1u l=23.92u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1860 -670 0 1 {name=l53 lab=rf1}
C {lab_pin.sym} 1860 -610 0 1 {name=l54 lab=rf2}
C {sg13g2_pr/rppd.sym} 1920 -640 0 0 {name=RF3 w=1u l=23.92u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -670 0 1 {name=l55 lab=rf2}
C {lab_pin.sym} 1920 -610 0 1 {name=l56 lab=rf3}
C {sg13g2_pr/rppd.sym} 1980 -640 0 0 {name=RF4 w=1u l=23.92u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980 -670 0 1 {name=l57 lab=rf3}
C {lab_pin.sym} 1980 -610 0 1 {name=l58 lab=rf4}
C {sg13g2_pr/rppd.sym} 2040 -640 0 0 {name=RF5 w=1u l=23.92u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 -670 0 1 {name=l59 lab=rf4}
C {lab_pin.sym} 2040 -610 0 1 {name=l60 lab=rf5}
C {sg13g2_pr/rppd.sym} 2100 -640 0 0 {name=RF6 w=1u l=23.92u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -670 0 1 {name=l61 lab=rf5}
C {lab_pin.sym} 2100 -610 0 1 {name=l62 lab=rf6}
C {sg13g2_pr/rppd.sym} 2160 -640 0 0 {name=RF7 w=1u l=23.92u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 -670 0 1 {name=l63 lab=rf6}
C {lab_pin.sym} 2160 -610 0 1 {name=l64 lab=rf7}
C {sg13g2_pr/rppd.sym} 2220 -640 0 0 {name=RF8 w=1u l=23.92u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2220 -670 0 1 {name=l65 lab=rf7}
C {lab_pin.sym} 2220 -610 0 1 {name=l66 lab=rb}
T {50 kOhm transimpedance, 1 um wide for matching and low voltage coefficient} 1800 -700 0 0 0.2 0.2 {}
T {eight straight segments as drawn, each 35 Ohm head counted, 50.0 kOhm at typical with the 0.29 kOhm of the closed Rf T} 1800 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -480 0 0 {name=CF1 model=cap_cmim w=63.25u l=63.25u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -510 0 1 {name=l67 lab=fb}
C {lab_pin.sym} 1800 -450 0 1 {name=l68 lab=rb}
T {6 pF, with Clog 15 pF in the linear range: beta zero below crossover, 1 / (2 pi Rf (Cf + Clog)) = 212 kHz; on rb, not inn: on inn, start-ups at 20 uA stopped at their first time point} 1960 -500 0 0 0.2 0.2 {}
T {one plate of 4,000 um2, one MIM device may not exceed 5,625 um2} 1960 -480 0 0 0.2 0.2 {}

T {log element} 2400 -740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -640 0 0 {name=MLG l=0.5u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -670 0 1 {name=l80 lab=ls}
C {lab_pin.sym} 2380 -640 0 0 {name=l81 lab=VG}
C {lab_pin.sym} 2420 -610 0 1 {name=l82 lab=inn}
C {lab_pin.sym} 2420 -640 0 1 {name=l83 lab=VW}
T {driven at its source: I = I0 exp(VS / UT), so n drops out; W/L 96 keeps the 10 nA to 100 nA decade within 0.5 % of the slope below it} 2470 -665 0 0 0.2 0.2 {}
T {six fingers sharing three drains keep the drain junction on inn to 6.7 pA at ff and 85 C} 2470 -645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -480 0 0 {name=CLOG1 model=cap_cmim w=54.77u l=54.77u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -510 0 1 {name=l84 lab=fb}
C {lab_pin.sym} 2400 -450 0 1 {name=l85 lab=inn}
C {sg13g2_pr/cap_cmim.sym} 2500 -480 0 0 {name=CLOG2 model=cap_cmim w=54.77u l=54.77u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -510 0 1 {name=l86 lab=fb}
C {lab_pin.sym} 2500 -450 0 1 {name=l87 lab=inn}
T {9 pF, the log loop's only feedback at high frequency, on inn in both ranges} 2560 -500 0 0 0.2 0.2 {}
T {3 pF gave 34 deg at 100 nA against MLG's pole and zero, 9 pF gives 61 deg} 2560 -480 0 0 0.2 0.2 {}
T {source resistor} 2400 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2400 -240 0 0 {name=RS[1:66] w=1u l=23.92u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -270 0 1 {name=l90 lab=fb,rs[1:65]}
C {lab_pin.sym} 2400 -210 0 1 {name=l91 lab=rs[1:65],ls}
T {66 Rf segments, 410 kOhm: MLG's gm / (1 + gm Rs) stays below 1 / Rs above 100 nA, and Rs Clog = 3.7 us keeps the log loop's zero under its crossover up to 20 uA} 2470 -260 0 0 0.2 0.2 {}
T {same segment as Rf, so Rs follows the Rf that the linear calibration measures} 2470 -240 0 0 0.2 0.2 {}

T {replica} 2400 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -60 0 0 {name=MLGR l=0.5u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -90 0 1 {name=l92 lab=VX}
C {lab_pin.sym} 2380 -60 0 0 {name=l93 lab=VGR}
C {lab_pin.sym} 2420 -30 0 1 {name=l94 lab=VGR}
C {lab_pin.sym} 2420 -60 0 1 {name=l95 lab=VW}
T {MLG's size, interdigitated with it on one well: at Iref from VX it sets VGR, so MLG's threshold, specific current and well drop out of OUT} 2470 -85 0 0 0.2 0.2 {}
T {gate on drain: VSD near 0.6 V against MLG's 0.2 to 0.5 V, a DIBL term counted in the drift budget} 2470 -65 0 0 0.2 0.2 {}
