v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -500 0 0 {name=p1 lab=TRIM0}
C {ipin.sym} -900 -480 0 0 {name=p2 lab=TRIM1}
C {ipin.sym} -900 -460 0 0 {name=p3 lab=TRIM2}
C {ipin.sym} -900 -440 0 0 {name=p4 lab=TRIM3}
C {iopin.sym} -900 -420 0 0 {name=p5 lab=DACP}
C {iopin.sym} -900 -400 0 0 {name=p6 lab=DACN}
C {iopin.sym} -900 -380 0 0 {name=p7 lab=VBDAC}
C {iopin.sym} -900 -360 0 0 {name=p8 lab=VCASDAC}
C {iopin.sym} -900 -340 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -900 -320 0 0 {name=p10 lab=VDDD}
C {iopin.sym} -900 -300 0 0 {name=p11 lab=VSSA}
C {iopin.sym} -900 -280 0 0 {name=p12 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSOURCE0 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=mid0}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VBDAC}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MCASCODE0 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=mid0}
C {lab_pin.sym} 20 230 0 1 {name=l6 lab=common0}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=VCASDAC}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 400 0 0 {name=MSTEERP0 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 370 0 1 {name=l9 lab=common0}
C {lab_pin.sym} -80 430 0 1 {name=l10 lab=DACP}
C {lab_pin.sym} -120 400 0 0 {name=l11 lab=steer_p0}
C {lab_pin.sym} -80 400 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 0 {name=MSTEERN0 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l13 lab=common0}
C {lab_pin.sym} 120 430 0 1 {name=l14 lab=DACN}
C {lab_pin.sym} 80 400 0 0 {name=l15 lab=steer_n0}
C {lab_pin.sym} 120 400 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 650 0 0 {name=MINVP0 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 620 0 1 {name=l17 lab=VDDD}
C {lab_pin.sym} -80 680 0 1 {name=l18 lab=bit_b0}
C {lab_pin.sym} -120 650 0 0 {name=l19 lab=TRIM0}
C {lab_pin.sym} -80 650 0 1 {name=l20 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 750 0 0 {name=MINVN0 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 720 0 1 {name=l21 lab=bit_b0}
C {lab_pin.sym} -80 780 0 1 {name=l22 lab=VSSD}
C {lab_pin.sym} -120 750 0 0 {name=l23 lab=TRIM0}
C {lab_pin.sym} -80 750 0 1 {name=l24 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 650 0 0 {name=MSHIFTP0 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 620 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 120 680 0 1 {name=l26 lab=steer_n0}
C {lab_pin.sym} 80 650 0 0 {name=l27 lab=bit_b0}
C {lab_pin.sym} 120 650 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 900 0 0 {name=MBUFP0 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l201 lab=VDDA}
C {lab_pin.sym} 120 930 0 1 {name=l202 lab=steer_p0}
C {lab_pin.sym} 80 900 0 0 {name=l203 lab=steer_n0}
C {lab_pin.sym} 120 900 0 1 {name=l204 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 750 0 0 {name=MSHIFTN0 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 720 0 1 {name=l29 lab=steer_n0}
C {lab_pin.sym} 120 780 0 1 {name=l30 lab=VSSA}
C {lab_pin.sym} 80 750 0 0 {name=l31 lab=bit_b0}
C {lab_pin.sym} 120 750 0 1 {name=l32 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1000 0 0 {name=MBUFN0 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 970 0 1 {name=l205 lab=steer_p0}
C {lab_pin.sym} 120 1030 0 1 {name=l206 lab=VSSA}
C {lab_pin.sym} 80 1000 0 0 {name=l207 lab=steer_n0}
C {lab_pin.sym} 120 1000 0 1 {name=l208 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MSOURCE1 l=10u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 520 30 0 1 {name=l34 lab=mid1}
C {lab_pin.sym} 480 0 0 0 {name=l35 lab=VBDAC}
C {lab_pin.sym} 520 0 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MCASCODE1 l=1u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l37 lab=mid1}
C {lab_pin.sym} 520 230 0 1 {name=l38 lab=common1}
C {lab_pin.sym} 480 200 0 0 {name=l39 lab=VCASDAC}
C {lab_pin.sym} 520 200 0 1 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MSTEERP1 l=0.3u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l41 lab=common1}
C {lab_pin.sym} 420 430 0 1 {name=l42 lab=DACP}
C {lab_pin.sym} 380 400 0 0 {name=l43 lab=steer_p1}
C {lab_pin.sym} 420 400 0 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MSTEERN1 l=0.3u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l45 lab=common1}
C {lab_pin.sym} 620 430 0 1 {name=l46 lab=DACN}
C {lab_pin.sym} 580 400 0 0 {name=l47 lab=steer_n1}
C {lab_pin.sym} 620 400 0 1 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 650 0 0 {name=MINVP1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 620 0 1 {name=l49 lab=VDDD}
C {lab_pin.sym} 420 680 0 1 {name=l50 lab=bit_b1}
C {lab_pin.sym} 380 650 0 0 {name=l51 lab=TRIM1}
C {lab_pin.sym} 420 650 0 1 {name=l52 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=MINVN1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=l53 lab=bit_b1}
C {lab_pin.sym} 420 780 0 1 {name=l54 lab=VSSD}
C {lab_pin.sym} 380 750 0 0 {name=l55 lab=TRIM1}
C {lab_pin.sym} 420 750 0 1 {name=l56 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 650 0 0 {name=MSHIFTP1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 620 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 620 680 0 1 {name=l58 lab=steer_n1}
C {lab_pin.sym} 580 650 0 0 {name=l59 lab=bit_b1}
C {lab_pin.sym} 620 650 0 1 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MBUFP1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l209 lab=VDDA}
C {lab_pin.sym} 620 930 0 1 {name=l210 lab=steer_p1}
C {lab_pin.sym} 580 900 0 0 {name=l211 lab=steer_n1}
C {lab_pin.sym} 620 900 0 1 {name=l212 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=MSHIFTN1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l61 lab=steer_n1}
C {lab_pin.sym} 620 780 0 1 {name=l62 lab=VSSA}
C {lab_pin.sym} 580 750 0 0 {name=l63 lab=bit_b1}
C {lab_pin.sym} 620 750 0 1 {name=l64 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MBUFN1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l213 lab=steer_p1}
C {lab_pin.sym} 620 1030 0 1 {name=l214 lab=VSSA}
C {lab_pin.sym} 580 1000 0 0 {name=l215 lab=steer_n1}
C {lab_pin.sym} 620 1000 0 1 {name=l216 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MSOURCE2 l=10u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 1020 30 0 1 {name=l66 lab=mid2}
C {lab_pin.sym} 980 0 0 0 {name=l67 lab=VBDAC}
C {lab_pin.sym} 1020 0 0 1 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MCASCODE2 l=1u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l69 lab=mid2}
C {lab_pin.sym} 1020 230 0 1 {name=l70 lab=common2}
C {lab_pin.sym} 980 200 0 0 {name=l71 lab=VCASDAC}
C {lab_pin.sym} 1020 200 0 1 {name=l72 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MSTEERP2 l=0.3u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l73 lab=common2}
C {lab_pin.sym} 920 430 0 1 {name=l74 lab=DACP}
C {lab_pin.sym} 880 400 0 0 {name=l75 lab=steer_p2}
C {lab_pin.sym} 920 400 0 1 {name=l76 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=MSTEERN2 l=0.3u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l77 lab=common2}
C {lab_pin.sym} 1120 430 0 1 {name=l78 lab=DACN}
C {lab_pin.sym} 1080 400 0 0 {name=l79 lab=steer_n2}
C {lab_pin.sym} 1120 400 0 1 {name=l80 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 650 0 0 {name=MINVP2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 620 0 1 {name=l81 lab=VDDD}
C {lab_pin.sym} 920 680 0 1 {name=l82 lab=bit_b2}
C {lab_pin.sym} 880 650 0 0 {name=l83 lab=TRIM2}
C {lab_pin.sym} 920 650 0 1 {name=l84 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=MINVN2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l85 lab=bit_b2}
C {lab_pin.sym} 920 780 0 1 {name=l86 lab=VSSD}
C {lab_pin.sym} 880 750 0 0 {name=l87 lab=TRIM2}
C {lab_pin.sym} 920 750 0 1 {name=l88 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 650 0 0 {name=MSHIFTP2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 620 0 1 {name=l89 lab=VDDA}
C {lab_pin.sym} 1120 680 0 1 {name=l90 lab=steer_n2}
C {lab_pin.sym} 1080 650 0 0 {name=l91 lab=bit_b2}
C {lab_pin.sym} 1120 650 0 1 {name=l92 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 900 0 0 {name=MBUFP2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 870 0 1 {name=l217 lab=VDDA}
C {lab_pin.sym} 1120 930 0 1 {name=l218 lab=steer_p2}
C {lab_pin.sym} 1080 900 0 0 {name=l219 lab=steer_n2}
C {lab_pin.sym} 1120 900 0 1 {name=l220 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 750 0 0 {name=MSHIFTN2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 720 0 1 {name=l93 lab=steer_n2}
C {lab_pin.sym} 1120 780 0 1 {name=l94 lab=VSSA}
C {lab_pin.sym} 1080 750 0 0 {name=l95 lab=bit_b2}
C {lab_pin.sym} 1120 750 0 1 {name=l96 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1000 0 0 {name=MBUFN2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 970 0 1 {name=l221 lab=steer_p2}
C {lab_pin.sym} 1120 1030 0 1 {name=l222 lab=VSSA}
C {lab_pin.sym} 1080 1000 0 0 {name=l223 lab=steer_n2}
C {lab_pin.sym} 1120 1000 0 1 {name=l224 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MSOURCE3 l=10u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l97 lab=VDDA}
C {lab_pin.sym} 1520 30 0 1 {name=l98 lab=mid3}
C {lab_pin.sym} 1480 0 0 0 {name=l99 lab=VBDAC}
C {lab_pin.sym} 1520 0 0 1 {name=l100 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MCASCODE3 l=1u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l101 lab=mid3}
C {lab_pin.sym} 1520 230 0 1 {name=l102 lab=common3}
C {lab_pin.sym} 1480 200 0 0 {name=l103 lab=VCASDAC}
C {lab_pin.sym} 1520 200 0 1 {name=l104 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MSTEERP3 l=0.3u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l105 lab=common3}
C {lab_pin.sym} 1420 430 0 1 {name=l106 lab=DACP}
C {lab_pin.sym} 1380 400 0 0 {name=l107 lab=steer_p3}
C {lab_pin.sym} 1420 400 0 1 {name=l108 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MSTEERN3 l=0.3u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l109 lab=common3}
C {lab_pin.sym} 1620 430 0 1 {name=l110 lab=DACN}
C {lab_pin.sym} 1580 400 0 0 {name=l111 lab=steer_n3}
C {lab_pin.sym} 1620 400 0 1 {name=l112 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 650 0 0 {name=MINVP3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 620 0 1 {name=l113 lab=VDDD}
C {lab_pin.sym} 1420 680 0 1 {name=l114 lab=bit_b3}
C {lab_pin.sym} 1380 650 0 0 {name=l115 lab=TRIM3}
C {lab_pin.sym} 1420 650 0 1 {name=l116 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 750 0 0 {name=MINVN3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 720 0 1 {name=l117 lab=bit_b3}
C {lab_pin.sym} 1420 780 0 1 {name=l118 lab=VSSD}
C {lab_pin.sym} 1380 750 0 0 {name=l119 lab=TRIM3}
C {lab_pin.sym} 1420 750 0 1 {name=l120 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 650 0 0 {name=MSHIFTP3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 620 0 1 {name=l121 lab=VDDA}
C {lab_pin.sym} 1620 680 0 1 {name=l122 lab=steer_n3}
C {lab_pin.sym} 1580 650 0 0 {name=l123 lab=bit_b3}
C {lab_pin.sym} 1620 650 0 1 {name=l124 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MBUFP3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l225 lab=VDDA}
C {lab_pin.sym} 1620 930 0 1 {name=l226 lab=steer_p3}
C {lab_pin.sym} 1580 900 0 0 {name=l227 lab=steer_n3}
C {lab_pin.sym} 1620 900 0 1 {name=l228 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 750 0 0 {name=MSHIFTN3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 720 0 1 {name=l125 lab=steer_n3}
C {lab_pin.sym} 1620 780 0 1 {name=l126 lab=VSSA}
C {lab_pin.sym} 1580 750 0 0 {name=l127 lab=bit_b3}
C {lab_pin.sym} 1620 750 0 1 {name=l128 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MBUFN3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l229 lab=steer_p3}
C {lab_pin.sym} 1620 1030 0 1 {name=l230 lab=VSSA}
C {lab_pin.sym} 1580 1000 0 0 {name=l231 lab=steer_n3}
C {lab_pin.sym} 1620 1000 0 1 {name=l232 lab=VSSA}
T {unit 0.5u/10u, ng fingers for the 2, 4 and 8 weights, sigma(Iu) about 1.5%, Vsd about 0.27 V} -200 -100 0 0 0.2 0.2 {}
T {1u/1u per unit in weak inversion for a small Vdsat at 1.08 V} -200 100 0 0 0.2 0.2 {}
T {0.5u/0.3u per unit, the off gate sits 0.4 V or more above its source at any VDDD} -200 300 0 0 0.2 0.2 {}
T {bit inverters on VDDD and VSSD, long channels for low leakage because the code is static} -200 550 0 0 0.2 0.2 {}
T {steering gates driven from VDDA and VSSA, so that VDDD and VSSD ripple never reaches a switch's gate. The first stage takes VDDD levels and holds no state} -200 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=CBIAS model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l129 lab=VBDAC}
C {lab_pin.sym} 2200 30 0 0 {name=l130 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=CCAS model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l131 lab=VCASDAC}
C {lab_pin.sym} 2400 30 0 0 {name=l132 lab=VDDA}
T {about 100 fF each to VDDA so both bias gates follow supply ripple} 2150 -80 0 0 0.2 0.2 {}
