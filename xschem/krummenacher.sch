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
T {Ikrum tail 3 nA: long and narrow} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -50 0 0 {name=M2 l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -80 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} -120 -50 0 0 {name=l6 lab=OUT}
C {lab_pin.sym} -80 -20 0 1 {name=l7 lab=COMP}
C {lab_pin.sym} -80 -50 0 1 {name=l8 lab=TAIL}
T {pair: 5 um2 each, well on TAIL, L kept to 5u because its channel charge cuts Cf} -160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -50 0 0 {name=M3 l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -80 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 280 -50 0 0 {name=l10 lab=VFBK}
C {lab_pin.sym} 320 -20 0 1 {name=l11 lab=IN}
C {lab_pin.sym} 320 -50 0 1 {name=l12 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 250 0 0 {name=M4 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 220 0 1 {name=l13 lab=COMP}
C {lab_pin.sym} -120 250 0 0 {name=l14 lab=COMP}
C {lab_pin.sym} -80 280 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -80 250 0 1 {name=l16 lab=VSS}
T {Ikrum/2 mirror: 6 um2 each, L=20u for Vgs above leakage} -160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=M5 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l17 lab=IN}
C {lab_pin.sym} 280 250 0 0 {name=l18 lab=COMP}
C {lab_pin.sym} 320 280 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 250 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -400 250 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 220 0 1 {name=l21 lab=COMP}
C {lab_pin.sym} -400 280 0 1 {name=l22 lab=VSS}
T {Cc 1.35 pF: compensation memory, tau near 30 us} -460 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 500 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -400 470 0 1 {name=l23 lab=COMP}
C {lab_pin.sym} -400 530 0 1 {name=l24 lab=VSS}
T {wiring of the Cc node} -460 550 0 0 0.2 0.2 {}
