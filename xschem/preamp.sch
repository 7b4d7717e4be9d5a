v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -300 0 0 {name=p1 lab=IN}
C {iopin.sym} -700 -270 0 0 {name=p2 lab=AMP}
C {iopin.sym} -700 -240 0 0 {name=p3 lab=OUT}
C {iopin.sym} -700 -210 0 0 {name=p4 lab=VFBK}
C {iopin.sym} -700 -180 0 0 {name=p5 lab=VBKRUM}
C {iopin.sym} -700 -150 0 0 {name=p6 lab=VBPRE}
C {iopin.sym} -700 -120 0 0 {name=p7 lab=VCASP}
C {iopin.sym} -700 -90 0 0 {name=p8 lab=VCASN}
C {iopin.sym} -700 -60 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -700 -30 0 0 {name=p10 lab=VSS}
C {csa.sym} -200 -200 0 0 {name=x1}
C {lab_pin.sym} -280 -260 0 0 {name=l1 lab=IN}
C {lab_pin.sym} -280 -240 0 0 {name=l2 lab=AMP}
C {lab_pin.sym} -280 -220 0 0 {name=l3 lab=VBPRE}
C {lab_pin.sym} -280 -200 0 0 {name=l4 lab=VCASP}
C {lab_pin.sym} -280 -180 0 0 {name=l5 lab=VCASN}
C {lab_pin.sym} -280 -160 0 0 {name=l6 lab=VDDA}
C {lab_pin.sym} -280 -140 0 0 {name=l7 lab=VSS}
C {krummenacher.sym} -200 200 0 0 {name=x2}
C {lab_pin.sym} -280 140 0 0 {name=l8 lab=IN}
C {lab_pin.sym} -280 160 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} -280 180 0 0 {name=l10 lab=VFBK}
C {lab_pin.sym} -280 200 0 0 {name=l11 lab=VBKRUM}
C {lab_pin.sym} -280 220 0 0 {name=l12 lab=VDDA}
C {lab_pin.sym} -280 240 0 0 {name=l13 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -250 0 0 {name=C1 model=cap_cmim w=1.36e-6 l=1.36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -280 0 1 {name=l14 lab=OUT}
C {lab_pin.sym} 200 -220 0 1 {name=l15 lab=IN}
T {Cf 3 fF} 140 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 50 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 20 0 1 {name=l16 lab=VBPRE}
C {lab_pin.sym} 200 80 0 1 {name=l17 lab=VDDA}
T {bias decoupling 97 fF} 140 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 50 0 0 {name=C3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 20 0 1 {name=l18 lab=VCASP}
C {lab_pin.sym} 400 80 0 1 {name=l19 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 600 50 0 0 {name=C4 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 20 0 1 {name=l20 lab=VBKRUM}
C {lab_pin.sym} 600 80 0 1 {name=l21 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 800 50 0 0 {name=C5 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 20 0 1 {name=l22 lab=VCASN}
C {lab_pin.sym} 800 80 0 1 {name=l23 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 50 0 0 {name=C6 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 20 0 1 {name=l24 lab=VFBK}
C {lab_pin.sym} 1000 80 0 1 {name=l25 lab=VSS}
