v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=AMP}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VBPRE}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VCASP}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VCASN}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=VBPRE}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=LOAD_DRAIN}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDDA}
T {load: gm 38 uS against 91 uS of the input, Vdsat 0.23 V} 150 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=M3 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l5 lab=LOAD_DRAIN}
C {lab_pin.sym} -20 -50 0 0 {name=l6 lab=VCASP}
C {lab_pin.sym} 20 -20 0 1 {name=l7 lab=AMP}
C {lab_pin.sym} 20 -50 0 1 {name=l8 lab=VDDA}
T {PMOS cascode: low Vdsat for the upward swing} 150 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=AMP}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=VCASN}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=INPUT_DRAIN}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
T {NMOS cascode: input drain near 0.23 V} 150 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M1 l=0.75u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l13 lab=INPUT_DRAIN}
C {lab_pin.sym} -20 450 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 20 480 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 450 0 1 {name=l16 lab=VSS}
T {input: IN rests near 0.3 V at 5 uA, gm 91 uS, Cgg 15 fF} 150 440 0 0 0.2 0.2 {}
