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
C {iopin.sym} -400 -400 0 0 {name=p11 lab=VSSA}
C {iopin.sym} -400 -360 0 0 {name=p12 lab=VSSD}
T {OTA} -40 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -760 0 0 {name=M1 l=2u w=7u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -790 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -760 0 0 {name=l2 lab=VBOTA}
C {lab_pin.sym} 20 -730 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 -760 0 1 {name=l4 lab=VDDA}
T {2 uA tail, long and in weak inversion for a low saturation voltage, 14 fingers of 0.5u so that M6 can copy them} 160 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -640 0 0 {name=M2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} -20 -640 0 0 {name=l6 lab=OUT}
C {lab_pin.sym} 20 -610 0 1 {name=l7 lab=DACP}
C {lab_pin.sym} 20 -640 0 1 {name=l8 lab=TAIL}
T {5 um2 for offset, weak inversion, bulk on TAIL for headroom at slow_cold} 160 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -520 0 0 {name=M3 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -550 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} -20 -520 0 0 {name=l10 lab=VTHR}
C {lab_pin.sym} 20 -490 0 1 {name=l11 lab=DACN}
C {lab_pin.sym} 20 -520 0 1 {name=l12 lab=TAIL}
T {copy of M2 so that OUT and VTHR couple alike} 160 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M4 l=1.2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l13 lab=DACP}
C {lab_pin.sym} -20 -400 0 0 {name=l14 lab=DACP}
C {lab_pin.sym} 20 -370 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 20 -400 0 1 {name=l16 lab=VSSA}
T {0.96 um2 for matching. W/L of 2/3 gives about 18 uS, so DACP settles in about 1.6 ns and the OTA gain is about 1.3} 160 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=M5 l=1.2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l17 lab=DACN}
C {lab_pin.sym} -20 -280 0 0 {name=l18 lab=DACN}
C {lab_pin.sym} 20 -250 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 20 -280 0 1 {name=l20 lab=VSSA}
T {copy of M4} 160 -290 0 0 0.2 0.2 {}
T {Hysteresis} 960 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -760 0 0 {name=M6 l=2u w=0.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -790 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 980 -760 0 0 {name=l22 lab=VBOTA}
C {lab_pin.sym} 1020 -730 0 1 {name=l23 lab=HYS}
C {lab_pin.sym} 1020 -760 0 1 {name=l24 lab=VDDA}
T {1.3 fingers of M1, so Ih follows the tail. The soft steering of M7 and M8 leaves about half of 2 Ih / gm as hysteresis, and that share grows with the gain of the gain stage} 1160 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -640 0 0 {name=M7 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -670 0 1 {name=l25 lab=HYS}
C {lab_pin.sym} 980 -640 0 0 {name=l26 lab=GAIN}
C {lab_pin.sym} 1020 -610 0 1 {name=l27 lab=DACP}
C {lab_pin.sym} 1020 -640 0 1 {name=l28 lab=VDDA}
T {Ih into DACP while HIT is low. Not minimum size: with 0.15u/0.13u switches the power-up run at typical with 1 nA stopped with timestep too small at the first release of HIT} 1160 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -520 0 0 {name=M8 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -550 0 1 {name=l29 lab=HYS}
C {lab_pin.sym} 980 -520 0 0 {name=l30 lab=MIR}
C {lab_pin.sym} 1020 -490 0 1 {name=l31 lab=DACN}
C {lab_pin.sym} 1020 -520 0 1 {name=l32 lab=VDDA}
T {copy of M7, Ih into DACN while HIT is high. Gated by MIR so that the gain stage alone steers Ih. A steering loop through SHN or HIT has a gain in the hundreds, and the whole pixel then has no operating point at some codes} 1160 -530 0 0 0.2 0.2 {}
T {Gain stage} 1960 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -760 0 0 {name=M9 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -790 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 1980 -760 0 0 {name=l34 lab=VBGAIN}
C {lab_pin.sym} 2020 -730 0 1 {name=l35 lab=TAILG}
C {lab_pin.sym} 2020 -760 0 1 {name=l36 lab=VDDA}
T {2.4 uA tail, two fingers like its master. The current sets how fast GAIN reaches the level shift} 2160 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -640 0 0 {name=M10 l=0.4u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -670 0 1 {name=l37 lab=TAILG}
C {lab_pin.sym} 1980 -640 0 0 {name=l38 lab=DACP}
C {lab_pin.sym} 2020 -610 0 1 {name=l39 lab=GAIN}
C {lab_pin.sym} 2020 -640 0 1 {name=l40 lab=TAILG}
T {small drain on GAIN, offset is divided by the OTA gain} 2160 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -520 0 0 {name=M11 l=0.4u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -550 0 1 {name=l41 lab=TAILG}
C {lab_pin.sym} 1980 -520 0 0 {name=l42 lab=DACN}
C {lab_pin.sym} 2020 -490 0 1 {name=l43 lab=MIR}
C {lab_pin.sym} 2020 -520 0 1 {name=l44 lab=TAILG}
T {copy of M10} 2160 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -400 0 0 {name=M12 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 1 {name=l45 lab=MIR}
C {lab_pin.sym} 1980 -400 0 0 {name=l46 lab=MIR}
C {lab_pin.sym} 2020 -370 0 1 {name=l47 lab=VSSA}
C {lab_pin.sym} 2020 -400 0 1 {name=l48 lab=VSSA}
T {mirror diode, 1 um2. At 0.25 um2 its offset, divided by an OTA gain of only 1.3, doubled the untrimmed dispersion} 2160 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -280 0 0 {name=M13 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -310 0 1 {name=l49 lab=GAIN}
C {lab_pin.sym} 1980 -280 0 0 {name=l50 lab=MIR}
C {lab_pin.sym} 2020 -250 0 1 {name=l51 lab=VSSA}
C {lab_pin.sym} 2020 -280 0 1 {name=l52 lab=VSSA}
T {copy of M12, holds GAIN near VSSA at rest} 2160 -290 0 0 0.2 0.2 {}
T {Level shift} 2960 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -760 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -790 0 1 {name=l53 lab=SHN}
C {lab_pin.sym} 2980 -760 0 0 {name=l54 lab=GAIN}
C {lab_pin.sym} 3020 -730 0 1 {name=l55 lab=VSSD}
C {lab_pin.sym} 3020 -760 0 1 {name=l56 lab=VSSA}
T {L of 0.5u has the lowest threshold per area here, so SHN falls once GAIN passes about 0.35 V. Source on VSSD with the other VDDD devices, body on the VSSA substrate} 3160 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -640 0 0 {name=M15 l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -670 0 1 {name=l57 lab=VDDD}
C {lab_pin.sym} 2980 -640 0 0 {name=l58 lab=VSSD}
C {lab_pin.sym} 3020 -610 0 1 {name=l59 lab=SHN}
C {lab_pin.sym} 3020 -640 0 1 {name=l60 lab=VDDD}
T {gate on VSSD, so the level shift holds no state. Carries 0.6 to 1.2 uA, and only while HIT is high} 3160 -650 0 0 0.2 0.2 {}
T {Output} 3960 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -760 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -790 0 1 {name=l61 lab=VDDD}
C {lab_pin.sym} 3980 -760 0 0 {name=l62 lab=SHN}
C {lab_pin.sym} 4020 -730 0 1 {name=l63 lab=HIT}
C {lab_pin.sym} 4020 -760 0 1 {name=l64 lab=VDDD}
T {pull-up left unstarved for a fast rising edge} 4160 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -640 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -670 0 1 {name=l65 lab=HIT}
C {lab_pin.sym} 3980 -640 0 0 {name=l66 lab=SHN}
C {lab_pin.sym} 4020 -610 0 1 {name=l67 lab=STARVE}
C {lab_pin.sym} 4020 -640 0 1 {name=l68 lab=VSSA}
T {pull-down} 4160 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -520 0 0 {name=M18 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -550 0 1 {name=l69 lab=STARVE}
C {lab_pin.sym} 3980 -520 0 0 {name=l70 lab=VBINV}
C {lab_pin.sym} 4020 -490 0 1 {name=l71 lab=VSSD}
C {lab_pin.sym} 4020 -520 0 1 {name=l72 lab=VSSA}
T {1.5 uA starving source, copy of the VBINV master, which is referred to VSSD} 4160 -530 0 0 0.2 0.2 {}
T {Decoupling} 4960 -880 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 5000 -760 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 5000 -790 0 0 {name=l73 lab=VBOTA}
C {lab_pin.sym} 5000 -730 0 0 {name=l74 lab=VDDA}
T {about 100 fF, bottom plate on VDDA} 5160 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5000 -640 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 5000 -670 0 0 {name=l75 lab=VBGAIN}
C {lab_pin.sym} 5000 -610 0 0 {name=l76 lab=VDDA}
T {about 100 fF, bottom plate on VDDA} 5160 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5000 -520 0 0 {name=C3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 5000 -550 0 0 {name=l77 lab=VBINV}
C {lab_pin.sym} 5000 -490 0 0 {name=l78 lab=VSSD}
T {about 100 fF to VSSD, where VBINV is generated} 5160 -530 0 0 0.2 0.2 {}
