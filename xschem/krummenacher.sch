v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=IN}
C {iopin.sym} -500 -270 0 0 {name=p2 lab=OUT}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=VFBK}
C {iopin.sym} -500 -210 0 0 {name=p4 lab=VBKRUM}
C {iopin.sym} -500 -180 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -500 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=VBKRUM}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=VDDA}
T {Ikrum tail 3 nA: long and narrow} 500 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -50 0 0 {name=M2 l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -80 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} -120 -50 0 0 {name=l6 lab=OUT}
C {lab_pin.sym} -80 -20 0 1 {name=l7 lab=COMP}
C {lab_pin.sym} -80 -50 0 1 {name=l8 lab=VDDA}
T {pair: 5 um2 each, well on VDDA. With the well on TAIL a fast step at OUT coupled into TAIL through the gate-to-well capacitance, and M3 emptied TAIL into IN (two HIT pulses at Ikrum 10 nA). A longer L adds channel charge that cancels part of Cf.} 500 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -50 0 0 {name=M3 l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -80 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 280 -50 0 0 {name=l10 lab=VFBK}
C {lab_pin.sym} 320 -20 0 1 {name=l11 lab=IN}
C {lab_pin.sym} 320 -50 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 250 0 0 {name=M4_1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 220 0 1 {name=l13 lab=COMP}
C {lab_pin.sym} -120 250 0 0 {name=l14 lab=COMP}
C {lab_pin.sym} -80 280 0 1 {name=l15 lab=DIODE_1}
C {lab_pin.sym} -80 250 0 1 {name=l16 lab=VSS}
T {diode and Ikrum/2 mirror: 10 x 0.5u/1u in series, 5 um2 each. Short segments raise Vgs to about 75 mV at fast_hot, which keeps the diode close to saturation.} 500 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 350 0 0 {name=M4_2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 320 0 1 {name=l17 lab=DIODE_1}
C {lab_pin.sym} -120 350 0 0 {name=l18 lab=COMP}
C {lab_pin.sym} -80 380 0 1 {name=l19 lab=DIODE_2}
C {lab_pin.sym} -80 350 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 450 0 0 {name=M4_3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 420 0 1 {name=l21 lab=DIODE_2}
C {lab_pin.sym} -120 450 0 0 {name=l22 lab=COMP}
C {lab_pin.sym} -80 480 0 1 {name=l23 lab=DIODE_3}
C {lab_pin.sym} -80 450 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 550 0 0 {name=M4_4 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 520 0 1 {name=l25 lab=DIODE_3}
C {lab_pin.sym} -120 550 0 0 {name=l26 lab=COMP}
C {lab_pin.sym} -80 580 0 1 {name=l27 lab=DIODE_4}
C {lab_pin.sym} -80 550 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 650 0 0 {name=M4_5 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 620 0 1 {name=l29 lab=DIODE_4}
C {lab_pin.sym} -120 650 0 0 {name=l30 lab=COMP}
C {lab_pin.sym} -80 680 0 1 {name=l31 lab=DIODE_5}
C {lab_pin.sym} -80 650 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 750 0 0 {name=M4_6 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 720 0 1 {name=l33 lab=DIODE_5}
C {lab_pin.sym} -120 750 0 0 {name=l34 lab=COMP}
C {lab_pin.sym} -80 780 0 1 {name=l35 lab=DIODE_6}
C {lab_pin.sym} -80 750 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 850 0 0 {name=M4_7 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 820 0 1 {name=l37 lab=DIODE_6}
C {lab_pin.sym} -120 850 0 0 {name=l38 lab=COMP}
C {lab_pin.sym} -80 880 0 1 {name=l39 lab=DIODE_7}
C {lab_pin.sym} -80 850 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 950 0 0 {name=M4_8 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 920 0 1 {name=l41 lab=DIODE_7}
C {lab_pin.sym} -120 950 0 0 {name=l42 lab=COMP}
C {lab_pin.sym} -80 980 0 1 {name=l43 lab=DIODE_8}
C {lab_pin.sym} -80 950 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1050 0 0 {name=M4_9 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 1020 0 1 {name=l45 lab=DIODE_8}
C {lab_pin.sym} -120 1050 0 0 {name=l46 lab=COMP}
C {lab_pin.sym} -80 1080 0 1 {name=l47 lab=DIODE_9}
C {lab_pin.sym} -80 1050 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1150 0 0 {name=M4_10 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 1120 0 1 {name=l49 lab=DIODE_9}
C {lab_pin.sym} -120 1150 0 0 {name=l50 lab=COMP}
C {lab_pin.sym} -80 1180 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} -80 1150 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=M5_1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l53 lab=IN}
C {lab_pin.sym} 280 250 0 0 {name=l54 lab=COMP}
C {lab_pin.sym} 320 280 0 1 {name=l55 lab=MIRROR_1}
C {lab_pin.sym} 320 250 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 350 0 0 {name=M5_2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 320 0 1 {name=l57 lab=MIRROR_1}
C {lab_pin.sym} 280 350 0 0 {name=l58 lab=COMP}
C {lab_pin.sym} 320 380 0 1 {name=l59 lab=MIRROR_2}
C {lab_pin.sym} 320 350 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 450 0 0 {name=M5_3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l61 lab=MIRROR_2}
C {lab_pin.sym} 280 450 0 0 {name=l62 lab=COMP}
C {lab_pin.sym} 320 480 0 1 {name=l63 lab=MIRROR_3}
C {lab_pin.sym} 320 450 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 550 0 0 {name=M5_4 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 520 0 1 {name=l65 lab=MIRROR_3}
C {lab_pin.sym} 280 550 0 0 {name=l66 lab=COMP}
C {lab_pin.sym} 320 580 0 1 {name=l67 lab=MIRROR_4}
C {lab_pin.sym} 320 550 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 650 0 0 {name=M5_5 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 620 0 1 {name=l69 lab=MIRROR_4}
C {lab_pin.sym} 280 650 0 0 {name=l70 lab=COMP}
C {lab_pin.sym} 320 680 0 1 {name=l71 lab=MIRROR_5}
C {lab_pin.sym} 320 650 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=M5_6 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l73 lab=MIRROR_5}
C {lab_pin.sym} 280 750 0 0 {name=l74 lab=COMP}
C {lab_pin.sym} 320 780 0 1 {name=l75 lab=MIRROR_6}
C {lab_pin.sym} 320 750 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 850 0 0 {name=M5_7 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 820 0 1 {name=l77 lab=MIRROR_6}
C {lab_pin.sym} 280 850 0 0 {name=l78 lab=COMP}
C {lab_pin.sym} 320 880 0 1 {name=l79 lab=MIRROR_7}
C {lab_pin.sym} 320 850 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 950 0 0 {name=M5_8 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 920 0 1 {name=l81 lab=MIRROR_7}
C {lab_pin.sym} 280 950 0 0 {name=l82 lab=COMP}
C {lab_pin.sym} 320 980 0 1 {name=l83 lab=MIRROR_8}
C {lab_pin.sym} 320 950 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1050 0 0 {name=M5_9 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1020 0 1 {name=l85 lab=MIRROR_8}
C {lab_pin.sym} 280 1050 0 0 {name=l86 lab=COMP}
C {lab_pin.sym} 320 1080 0 1 {name=l87 lab=MIRROR_9}
C {lab_pin.sym} 320 1050 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1150 0 0 {name=M5_10 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1120 0 1 {name=l89 lab=MIRROR_9}
C {lab_pin.sym} 280 1150 0 0 {name=l90 lab=COMP}
C {lab_pin.sym} 320 1180 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 320 1150 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -500 1300 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 1270 0 1 {name=l93 lab=COMP}
C {lab_pin.sym} -500 1330 0 1 {name=l94 lab=VSS}
T {Cc 1.35 pF: about 30 us of decay at Ikrum/2} 500 1290 0 0 0.2 0.2 {}
