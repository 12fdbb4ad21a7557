v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=tankp}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=tankn}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=vtune}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=itail}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -160 0 0 {name=M1 l=0.13u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -190 320 -210 {lab=tankp}
C {lab_pin.sym} 320 -210 0 1 {name=l1 sig_type=std_logic lab=tankp}
N 320 -130 320 -110 {lab=tail}
C {lab_pin.sym} 320 -110 0 1 {name=l2 sig_type=std_logic lab=tail}
N 280 -160 260 -160 {lab=tankn}
C {lab_pin.sym} 260 -160 0 0 {name=l3 sig_type=std_logic lab=tankn}
N 320 -160 400 -160 {lab=vss}
C {lab_pin.sym} 400 -160 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -160 0 1 {name=M2 l=0.13u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -190 580 -210 {lab=tankn}
C {lab_pin.sym} 580 -210 0 0 {name=l5 sig_type=std_logic lab=tankn}
N 580 -130 580 -110 {lab=tail}
C {lab_pin.sym} 580 -110 0 0 {name=l6 sig_type=std_logic lab=tail}
N 620 -160 640 -160 {lab=tankp}
C {lab_pin.sym} 640 -160 0 1 {name=l7 sig_type=std_logic lab=tankp}
N 580 -160 500 -160 {lab=vss}
C {lab_pin.sym} 500 -160 0 0 {name=l8 sig_type=std_logic lab=vss}
T {96u/0.13u in 4u fingers: widened twice to hold Vgs near flat up to the 4 mA ceiling} 240 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=MD l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 130 120 110 {lab=itail}
C {lab_pin.sym} 120 110 0 1 {name=l9 sig_type=std_logic lab=itail}
N 120 190 120 210 {lab=vss}
C {lab_pin.sym} 120 210 0 1 {name=l10 sig_type=std_logic lab=vss}
N 80 160 60 160 {lab=itail}
C {lab_pin.sym} 60 160 0 0 {name=l11 sig_type=std_logic lab=itail}
N 120 160 200 160 {lab=vss}
C {lab_pin.sym} 200 160 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 160 0 0 {name=MT l=2u w=256u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 450 130 450 110 {lab=tail}
C {lab_pin.sym} 450 110 0 1 {name=l13 sig_type=std_logic lab=tail}
N 450 190 450 210 {lab=vss}
C {lab_pin.sym} 450 210 0 1 {name=l14 sig_type=std_logic lab=vss}
N 410 160 390 160 {lab=itail}
C {lab_pin.sym} 390 160 0 0 {name=l15 sig_type=std_logic lab=itail}
N 450 160 530 160 {lab=vss}
C {lab_pin.sym} 530 160 0 1 {name=l16 sig_type=std_logic lab=vss}
T {16:1 mirror in 16u fingers, MD's one finger in the middle of the row} 40 260 0 0 0.3 0.3 {}
T {L=2u, width kept: MT's drain follows VDD while MD sits at its Vgs, and this kit's drain-induced} 40 290 0 0 0.3 0.3 {}
T {threshold shift stays on long devices, so the overdrive is raised too (0.16 V over Vdsat at the slow_cold ceiling)} 40 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -160 0 0 {name=MV1 l=0.2u w=1230u ng=246 m=1 model=sg13_lv_nmos spiceprefix=X}
N 940 -190 940 -210 {lab=vtune}
C {lab_pin.sym} 940 -210 0 1 {name=l17 sig_type=std_logic lab=vtune}
N 940 -130 940 -110 {lab=vtune}
C {lab_pin.sym} 940 -110 0 1 {name=l18 sig_type=std_logic lab=vtune}
N 900 -160 880 -160 {lab=tankp}
C {lab_pin.sym} 880 -160 0 0 {name=l19 sig_type=std_logic lab=tankp}
N 940 -160 1020 -160 {lab=vtune}
C {lab_pin.sym} 1020 -160 0 1 {name=l20 sig_type=std_logic lab=vtune}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -160 0 0 {name=MV2 l=0.2u w=1230u ng=246 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1260 -190 1260 -210 {lab=vtune}
C {lab_pin.sym} 1260 -210 0 1 {name=l21 sig_type=std_logic lab=vtune}
N 1260 -130 1260 -110 {lab=vtune}
C {lab_pin.sym} 1260 -110 0 1 {name=l22 sig_type=std_logic lab=vtune}
N 1220 -160 1200 -160 {lab=tankn}
C {lab_pin.sym} 1200 -160 0 0 {name=l23 sig_type=std_logic lab=tankn}
N 1260 -160 1340 -160 {lab=vtune}
C {lab_pin.sym} 1340 -160 0 1 {name=l24 sig_type=std_logic lab=vtune}
T {inversion-mode varactors in the isolated p-well} 860 -60 0 0 0.3 0.3 {}
T {246 fingers of 5u x 0.2u per half: channel loss falls as L squared, the C swing held} 860 -30 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -160 0 0 {name=C1 model=cap_cmim w=26e-6 l=13.5e-6 m=2 spiceprefix=X}
N 1800 -190 1800 -210 {lab=tankp}
C {lab_pin.sym} 1800 -210 0 1 {name=l28 sig_type=std_logic lab=tankp}
N 1800 -130 1800 -110 {lab=vss}
C {lab_pin.sym} 1800 -110 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 -160 0 0 {name=C2 model=cap_cmim w=26e-6 l=13.5e-6 m=2 spiceprefix=X}
N 2000 -190 2000 -210 {lab=tankn}
C {lab_pin.sym} 2000 -210 0 1 {name=l30 sig_type=std_logic lab=tankn}
N 2000 -130 2000 -110 {lab=vss}
C {lab_pin.sym} 2000 -110 0 1 {name=l31 sig_type=std_logic lab=vss}
T {2x 26u x 13.5u: 1.06 pF fixed per half, trimmed so that the stage still tunes to 3.75 GHz at ff with wcs MIM once the varactor fringe is in} 1720 -60 0 0 0.3 0.3 {}
