v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -800 0 0 {name=p1 lab=OUT}
C {ipin.sym} -400 -760 0 0 {name=p2 lab=VTHR}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=DACP}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=DACN}
C {opin.sym} -400 -640 0 0 {name=p5 lab=HIT}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=VBOTA}
C {ipin.sym} -400 -560 0 0 {name=p7 lab=VBGAIN}
C {ipin.sym} -400 -520 0 0 {name=p8 lab=VBINV}
C {iopin.sym} -400 -480 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -400 -440 0 0 {name=p10 lab=VDDD}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=VSS}
T {OTA} -40 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -760 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -790 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -760 0 0 {name=l2 lab=VBOTA}
C {lab_pin.sym} 20 -730 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 -760 0 1 {name=l4 lab=VDDA}
T {tail 2 uA: long for output resistance, weak inversion for low saturation voltage} 90 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -640 0 0 {name=M2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} -20 -640 0 0 {name=l6 lab=OUT}
C {lab_pin.sym} 20 -610 0 1 {name=l7 lab=DACP}
C {lab_pin.sym} 20 -640 0 1 {name=l8 lab=TAIL}
T {input pair: 5 um2 for offset, weak inversion, body on tail for headroom} 90 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -520 0 0 {name=M3 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -550 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} -20 -520 0 0 {name=l10 lab=VTHR}
C {lab_pin.sym} 20 -490 0 1 {name=l11 lab=DACN}
C {lab_pin.sym} 20 -520 0 1 {name=l12 lab=TAIL}
T {input pair: matched to M2 for equal coupling of OUT and VTHR} 90 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M4 l=3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l13 lab=DACP}
C {lab_pin.sym} -20 -400 0 0 {name=l14 lab=DACP}
C {lab_pin.sym} 20 -370 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -400 0 1 {name=l16 lab=VSS}
T {load: moderate inversion keeps DACP near 0.4 V and OTA gain near 2} 90 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=M5 l=3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l17 lab=DACN}
C {lab_pin.sym} -20 -280 0 0 {name=l18 lab=DACN}
C {lab_pin.sym} 20 -250 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 -280 0 1 {name=l20 lab=VSS}
T {load: matched to M4} 90 -290 0 0 0.2 0.2 {}
T {Gain stage} 660 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -760 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -790 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 680 -760 0 0 {name=l22 lab=VBGAIN}
C {lab_pin.sym} 720 -730 0 1 {name=l23 lab=TAILG}
C {lab_pin.sym} 720 -760 0 1 {name=l24 lab=VDDA}
T {tail 1.2 uA} 790 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -640 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -670 0 1 {name=l25 lab=TAILG}
C {lab_pin.sym} 680 -640 0 0 {name=l26 lab=DACP}
C {lab_pin.sym} 720 -610 0 1 {name=l27 lab=LATP}
C {lab_pin.sym} 720 -640 0 1 {name=l28 lab=TAILG}
T {pair: small for speed} 790 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -520 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -550 0 1 {name=l29 lab=TAILG}
C {lab_pin.sym} 680 -520 0 0 {name=l30 lab=DACN}
C {lab_pin.sym} 720 -490 0 1 {name=l31 lab=LATN}
C {lab_pin.sym} 720 -520 0 1 {name=l32 lab=TAILG}
T {pair: matched to M7} 790 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -400 0 0 {name=M9 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l33 lab=LATP}
C {lab_pin.sym} 680 -400 0 0 {name=l34 lab=LATP}
C {lab_pin.sym} 720 -370 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 720 -400 0 1 {name=l36 lab=VSS}
T {diode load} 790 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -280 0 0 {name=M10 l=1u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -310 0 1 {name=l37 lab=LATP}
C {lab_pin.sym} 680 -280 0 0 {name=l38 lab=LATN}
C {lab_pin.sym} 720 -250 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 720 -280 0 1 {name=l40 lab=VSS}
T {cross-coupled 1.6 x diode sets hysteresis} 790 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -160 0 0 {name=M11 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -190 0 1 {name=l41 lab=LATN}
C {lab_pin.sym} 680 -160 0 0 {name=l42 lab=LATN}
C {lab_pin.sym} 720 -130 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 720 -160 0 1 {name=l44 lab=VSS}
T {diode load} 790 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -40 0 0 {name=M12 l=1u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -70 0 1 {name=l45 lab=LATN}
C {lab_pin.sym} 680 -40 0 0 {name=l46 lab=LATP}
C {lab_pin.sym} 720 -10 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 720 -40 0 1 {name=l48 lab=VSS}
T {cross-coupled 1.6 x diode sets hysteresis} 790 -50 0 0 0.2 0.2 {}
T {Level shift} 1360 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -760 0 0 {name=M13 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -790 0 1 {name=l49 lab=SHN}
C {lab_pin.sym} 1380 -760 0 0 {name=l50 lab=LATP}
C {lab_pin.sym} 1420 -730 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1420 -760 0 1 {name=l52 lab=VSS}
T {pull-down: 2 x diode current} 1490 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -640 0 0 {name=M14 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -670 0 1 {name=l53 lab=SHP}
C {lab_pin.sym} 1380 -640 0 0 {name=l54 lab=LATN}
C {lab_pin.sym} 1420 -610 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1420 -640 0 1 {name=l56 lab=VSS}
T {pull-down: matched to M13} 1490 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -520 0 0 {name=M15 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -550 0 1 {name=l57 lab=LIMN}
C {lab_pin.sym} 1380 -520 0 0 {name=l58 lab=SHP}
C {lab_pin.sym} 1420 -490 0 1 {name=l59 lab=SHN}
C {lab_pin.sym} 1420 -520 0 1 {name=l60 lab=VDDD}
T {latch: small gate on SHP} 1490 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=M16 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l61 lab=LIMP}
C {lab_pin.sym} 1380 -400 0 0 {name=l62 lab=SHN}
C {lab_pin.sym} 1420 -370 0 1 {name=l63 lab=SHP}
C {lab_pin.sym} 1420 -400 0 1 {name=l64 lab=VDDD}
T {latch: small gate on SHN} 1490 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -280 0 0 {name=M20 l=12u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -310 0 1 {name=l65 lab=VDDD}
C {lab_pin.sym} 1380 -280 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1420 -250 0 1 {name=l67 lab=LIMN}
C {lab_pin.sym} 1420 -280 0 1 {name=l68 lab=VDDD}
T {limiter: below 0.6 uA at fast_hot 1.32 V, gate never switches} 1490 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -160 0 0 {name=M21 l=12u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -190 0 1 {name=l69 lab=VDDD}
C {lab_pin.sym} 1380 -160 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1420 -130 0 1 {name=l71 lab=LIMP}
C {lab_pin.sym} 1420 -160 0 1 {name=l72 lab=VDDD}
T {limiter: matched to M20} 1490 -170 0 0 0.2 0.2 {}
T {Output} 2060 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -760 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -790 0 1 {name=l73 lab=VDDD}
C {lab_pin.sym} 2080 -760 0 0 {name=l74 lab=SHN}
C {lab_pin.sym} 2120 -730 0 1 {name=l75 lab=HIT}
C {lab_pin.sym} 2120 -760 0 1 {name=l76 lab=VDDD}
T {pull-up: unstarved for a fast rising edge} 2190 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -640 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -670 0 1 {name=l77 lab=HIT}
C {lab_pin.sym} 2080 -640 0 0 {name=l78 lab=SHN}
C {lab_pin.sym} 2120 -610 0 1 {name=l79 lab=STARVE}
C {lab_pin.sym} 2120 -640 0 1 {name=l80 lab=VSS}
T {pull-down} 2190 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -520 0 0 {name=M19 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -550 0 1 {name=l81 lab=STARVE}
C {lab_pin.sym} 2080 -520 0 0 {name=l82 lab=VBINV}
C {lab_pin.sym} 2120 -490 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2120 -520 0 1 {name=l84 lab=VSS}
T {starving source 1.5 uA, copy of the VBINV master} 2190 -530 0 0 0.2 0.2 {}
T {Decoupling} 2760 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -760 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -790 0 0 {name=l85 lab=VDDA}
C {lab_pin.sym} 2800 -730 0 0 {name=l86 lab=VBOTA}
T {VBOTA to VDDA, about 100 fF} 2890 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -640 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -670 0 0 {name=l87 lab=VDDA}
C {lab_pin.sym} 2800 -610 0 0 {name=l88 lab=VBGAIN}
T {VBGAIN to VDDA} 2890 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -520 0 0 {name=C3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -550 0 0 {name=l89 lab=VBINV}
C {lab_pin.sym} 2800 -490 0 0 {name=l90 lab=VSS}
T {VBINV to VSS} 2890 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 -400 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2800 -430 0 0 {name=l91 lab=OUT}
C {lab_pin.sym} 2800 -370 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 -280 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2800 -310 0 0 {name=l93 lab=VTHR}
C {lab_pin.sym} 2800 -250 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 -160 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2800 -190 0 0 {name=l95 lab=DACP}
C {lab_pin.sym} 2800 -130 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 -40 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2800 -70 0 0 {name=l97 lab=DACN}
C {lab_pin.sym} 2800 -10 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 80 0 0 {name=C8 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2800 50 0 0 {name=l99 lab=LATP}
C {lab_pin.sym} 2800 110 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 200 0 0 {name=C9 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2800 170 0 0 {name=l101 lab=LATN}
C {lab_pin.sym} 2800 230 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 320 0 0 {name=C10 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2800 290 0 0 {name=l103 lab=SHN}
C {lab_pin.sym} 2800 350 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 440 0 0 {name=C11 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2800 410 0 0 {name=l105 lab=SHP}
C {lab_pin.sym} 2800 470 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 560 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2800 530 0 0 {name=l107 lab=HIT}
C {lab_pin.sym} 2800 590 0 0 {name=l108 lab=VSS}
