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
T {tail 2 uA: long, weak inversion for a low saturation voltage} 90 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -640 0 0 {name=M2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} -20 -640 0 0 {name=l6 lab=OUT}
C {lab_pin.sym} 20 -610 0 1 {name=l7 lab=DACP}
C {lab_pin.sym} 20 -640 0 1 {name=l8 lab=TAIL}
T {input: 5 um2 for offset, weak inversion, bulk on TAIL for headroom} 90 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -520 0 0 {name=M3 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -550 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} -20 -520 0 0 {name=l10 lab=VTHR}
C {lab_pin.sym} 20 -490 0 1 {name=l11 lab=DACN}
C {lab_pin.sym} 20 -520 0 1 {name=l12 lab=TAIL}
T {input: copy of M2 so OUT and VTHR couple alike} 90 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M4 l=2.4u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l13 lab=DACP}
C {lab_pin.sym} -20 -400 0 0 {name=l14 lab=DACP}
C {lab_pin.sym} 20 -370 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -400 0 1 {name=l16 lab=VSS}
T {load: moderate inversion, DACP near 0.48 V, OTA gain about 2} 90 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=M5 l=2.4u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l17 lab=DACN}
C {lab_pin.sym} -20 -280 0 0 {name=l18 lab=DACN}
C {lab_pin.sym} 20 -250 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 -280 0 1 {name=l20 lab=VSS}
T {load: copy of M4} 90 -290 0 0 0.2 0.2 {}
T {Hysteresis} 660 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -760 0 0 {name=M6 l=2u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -790 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 680 -760 0 0 {name=l22 lab=VBOTA}
C {lab_pin.sym} 720 -730 0 1 {name=l23 lab=HYS}
C {lab_pin.sym} 720 -760 0 1 {name=l24 lab=VDDA}
T {about 0.11 uA from VBOTA, hysteresis 2 Ih/gm tracks the tail} 790 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -640 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -670 0 1 {name=l25 lab=HYS}
C {lab_pin.sym} 680 -640 0 0 {name=l26 lab=GAIN}
C {lab_pin.sym} 720 -610 0 1 {name=l27 lab=DACP}
C {lab_pin.sym} 720 -640 0 1 {name=l28 lab=VDDA}
T {switch: HIT low puts Ih into DACP} 790 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -520 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -550 0 1 {name=l29 lab=HYS}
C {lab_pin.sym} 680 -520 0 0 {name=l30 lab=GAINB}
C {lab_pin.sym} 720 -490 0 1 {name=l31 lab=DACN}
C {lab_pin.sym} 720 -520 0 1 {name=l32 lab=VDDA}
T {switch: HIT high puts Ih into DACN} 790 -530 0 0 0.2 0.2 {}
T {Gain stage} 1360 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -760 0 0 {name=M9 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -790 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 1380 -760 0 0 {name=l34 lab=VBGAIN}
C {lab_pin.sym} 1420 -730 0 1 {name=l35 lab=TAILG}
C {lab_pin.sym} 1420 -760 0 1 {name=l36 lab=VDDA}
T {tail 1.2 uA} 1490 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -640 0 0 {name=M10 l=0.4u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -670 0 1 {name=l37 lab=TAILG}
C {lab_pin.sym} 1380 -640 0 0 {name=l38 lab=DACP}
C {lab_pin.sym} 1420 -610 0 1 {name=l39 lab=GAIN}
C {lab_pin.sym} 1420 -640 0 1 {name=l40 lab=TAILG}
T {pair: small drain on GAIN, offset divided by the OTA gain} 1490 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -520 0 0 {name=M11 l=0.4u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -550 0 1 {name=l41 lab=TAILG}
C {lab_pin.sym} 1380 -520 0 0 {name=l42 lab=DACN}
C {lab_pin.sym} 1420 -490 0 1 {name=l43 lab=MIR}
C {lab_pin.sym} 1420 -520 0 1 {name=l44 lab=TAILG}
T {pair: copy of M10} 1490 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=M12 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l45 lab=MIR}
C {lab_pin.sym} 1380 -400 0 0 {name=l46 lab=MIR}
C {lab_pin.sym} 1420 -370 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1420 -400 0 1 {name=l48 lab=VSS}
T {mirror diode} 1490 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -280 0 0 {name=M13 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -310 0 1 {name=l49 lab=GAIN}
C {lab_pin.sym} 1380 -280 0 0 {name=l50 lab=MIR}
C {lab_pin.sym} 1420 -250 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1420 -280 0 1 {name=l52 lab=VSS}
T {mirror: pulls GAIN to VSS at rest} 1490 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -160 0 0 {name=M14 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -190 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 1380 -160 0 0 {name=l54 lab=VBGAIN}
C {lab_pin.sym} 1420 -130 0 1 {name=l55 lab=GAINB}
C {lab_pin.sym} 1420 -160 0 1 {name=l56 lab=VDDA}
T {about 0.15 uA, flows only while HIT is high} 1490 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -40 0 0 {name=M15 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 1 {name=l57 lab=GAINB}
C {lab_pin.sym} 1380 -40 0 0 {name=l58 lab=GAIN}
C {lab_pin.sym} 1420 -10 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1420 -40 0 1 {name=l60 lab=VSS}
T {inverter for the complement of GAIN} 1490 -50 0 0 0.2 0.2 {}
T {Level shift} 2060 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -760 0 0 {name=M16 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -790 0 1 {name=l61 lab=SHN}
C {lab_pin.sym} 2080 -760 0 0 {name=l62 lab=GAIN}
C {lab_pin.sym} 2120 -730 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2120 -760 0 1 {name=l64 lab=VSS}
T {pull-down} 2190 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -640 0 0 {name=M17 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -670 0 1 {name=l65 lab=SHP}
C {lab_pin.sym} 2080 -640 0 0 {name=l66 lab=GAINB}
C {lab_pin.sym} 2120 -610 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 2120 -640 0 1 {name=l68 lab=VSS}
T {pull-down} 2190 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -520 0 0 {name=M18 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -550 0 1 {name=l69 lab=LIMN}
C {lab_pin.sym} 2080 -520 0 0 {name=l70 lab=SHP}
C {lab_pin.sym} 2120 -490 0 1 {name=l71 lab=SHN}
C {lab_pin.sym} 2120 -520 0 1 {name=l72 lab=VDDD}
T {latch, small gate load} 2190 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -400 0 0 {name=M19 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 1 {name=l73 lab=LIMP}
C {lab_pin.sym} 2080 -400 0 0 {name=l74 lab=SHN}
C {lab_pin.sym} 2120 -370 0 1 {name=l75 lab=SHP}
C {lab_pin.sym} 2120 -400 0 1 {name=l76 lab=VDDD}
T {latch, small gate load} 2190 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -280 0 0 {name=M20 l=16u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -310 0 1 {name=l77 lab=VDDD}
C {lab_pin.sym} 2080 -280 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 2120 -250 0 1 {name=l79 lab=LIMN}
C {lab_pin.sym} 2120 -280 0 1 {name=l80 lab=VDDD}
T {limiter: about 0.4 uA at fast_hot 1.32 V, gate never moves} 2190 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -160 0 0 {name=M21 l=16u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -190 0 1 {name=l81 lab=VDDD}
C {lab_pin.sym} 2080 -160 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 2120 -130 0 1 {name=l83 lab=LIMP}
C {lab_pin.sym} 2120 -160 0 1 {name=l84 lab=VDDD}
T {limiter} 2190 -170 0 0 0.2 0.2 {}
T {Output} 2760 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -760 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -790 0 1 {name=l85 lab=VDDD}
C {lab_pin.sym} 2780 -760 0 0 {name=l86 lab=SHN}
C {lab_pin.sym} 2820 -730 0 1 {name=l87 lab=HIT}
C {lab_pin.sym} 2820 -760 0 1 {name=l88 lab=VDDD}
T {pull-up: not starved, for a fast rising edge} 2890 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -640 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -670 0 1 {name=l89 lab=HIT}
C {lab_pin.sym} 2780 -640 0 0 {name=l90 lab=SHN}
C {lab_pin.sym} 2820 -610 0 1 {name=l91 lab=STARVE}
C {lab_pin.sym} 2820 -640 0 1 {name=l92 lab=VSS}
T {pull-down} 2890 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -520 0 0 {name=M24 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -550 0 1 {name=l93 lab=STARVE}
C {lab_pin.sym} 2780 -520 0 0 {name=l94 lab=VBINV}
C {lab_pin.sym} 2820 -490 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2820 -520 0 1 {name=l96 lab=VSS}
T {starving source 1.5 uA, copy of the VBINV master} 2890 -530 0 0 0.2 0.2 {}
T {Decoupling and wiring} 3460 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 3500 -760 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -790 0 0 {name=l97 lab=VDDA}
C {lab_pin.sym} 3500 -730 0 0 {name=l98 lab=VBOTA}
T {VBOTA to VDDA, about 100 fF} 3590 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 -640 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -670 0 0 {name=l99 lab=VDDA}
C {lab_pin.sym} 3500 -610 0 0 {name=l100 lab=VBGAIN}
T {VBGAIN to VDDA} 3590 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 -520 0 0 {name=C3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -550 0 0 {name=l101 lab=VBINV}
C {lab_pin.sym} 3500 -490 0 0 {name=l102 lab=VSS}
T {VBINV to VSS} 3590 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 -400 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3500 -430 0 0 {name=l103 lab=OUT}
C {lab_pin.sym} 3500 -370 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3500 -280 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3500 -310 0 0 {name=l105 lab=VTHR}
C {lab_pin.sym} 3500 -250 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3500 -160 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3500 -190 0 0 {name=l107 lab=DACP}
C {lab_pin.sym} 3500 -130 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3500 -40 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3500 -70 0 0 {name=l109 lab=DACN}
C {lab_pin.sym} 3500 -10 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3500 80 0 0 {name=C8 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3500 50 0 0 {name=l111 lab=GAIN}
C {lab_pin.sym} 3500 110 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3500 200 0 0 {name=C9 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3500 170 0 0 {name=l113 lab=GAINB}
C {lab_pin.sym} 3500 230 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3500 320 0 0 {name=C10 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3500 290 0 0 {name=l115 lab=SHN}
C {lab_pin.sym} 3500 350 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3500 440 0 0 {name=C11 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3500 410 0 0 {name=l117 lab=SHP}
C {lab_pin.sym} 3500 470 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3500 560 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3500 530 0 0 {name=l119 lab=HIT}
C {lab_pin.sym} 3500 590 0 0 {name=l120 lab=VSS}
