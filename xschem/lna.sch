v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -360 -600 0 0 {name=p1 lab=inp}
C {iopin.sym} -360 -570 0 0 {name=p2 lab=inn}
C {iopin.sym} -360 -540 0 0 {name=p3 lab=lgp}
C {iopin.sym} -360 -510 0 0 {name=p4 lab=lgn}
C {iopin.sym} -360 -480 0 0 {name=p5 lab=gp}
C {iopin.sym} -360 -450 0 0 {name=p6 lab=gn}
C {iopin.sym} -360 -420 0 0 {name=p7 lab=sp}
C {iopin.sym} -360 -390 0 0 {name=p8 lab=sn}
C {iopin.sym} -360 -360 0 0 {name=p9 lab=outp}
C {iopin.sym} -360 -330 0 0 {name=p10 lab=outn}
C {iopin.sym} -360 -300 0 0 {name=p11 lab=ilna}
C {iopin.sym} -360 -270 0 0 {name=p12 lab=vdd}
C {iopin.sym} -360 -240 0 0 {name=p13 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -160 0 0 {name=CC1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 0 -190 0 -210 {lab=inp}
C {lab_pin.sym} 0 -210 0 1 {name=l1 sig_type=std_logic lab=inp}
N 0 -130 0 -110 {lab=lgp}
C {lab_pin.sym} 0 -110 0 1 {name=l2 sig_type=std_logic lab=lgp}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CC2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 0 170 0 150 {lab=inn}
C {lab_pin.sym} 0 150 0 1 {name=l3 sig_type=std_logic lab=inn}
N 0 230 0 250 {lab=lgn}
C {lab_pin.sym} 0 250 0 1 {name=l4 sig_type=std_logic lab=lgn}
T {30u square: 1.35 pF, part of} -60 300 0 0 0.3 0.3 {}
T {the input resonance} -60 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -160 0 0 {name=C1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 -190 620 -210 {lab=outp}
C {lab_pin.sym} 620 -210 0 1 {name=l5 sig_type=std_logic lab=outp}
N 620 -130 620 -110 {lab=x1}
C {lab_pin.sym} 620 -110 0 1 {name=l6 sig_type=std_logic lab=x1}
N 580 -160 560 -160 {lab=vdd}
C {lab_pin.sym} 560 -160 0 0 {name=l7 sig_type=std_logic lab=vdd}
N 620 -160 700 -160 {lab=vss}
C {lab_pin.sym} 700 -160 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -160 0 0 {name=C2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 -190 920 -210 {lab=outn}
C {lab_pin.sym} 920 -210 0 1 {name=l9 sig_type=std_logic lab=outn}
N 920 -130 920 -110 {lab=x2}
C {lab_pin.sym} 920 -110 0 1 {name=l10 sig_type=std_logic lab=x2}
N 880 -160 860 -160 {lab=vdd}
C {lab_pin.sym} 860 -160 0 0 {name=l11 sig_type=std_logic lab=vdd}
N 920 -160 1000 -160 {lab=vss}
C {lab_pin.sym} 1000 -160 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -160 0 0 {name=D1 l=0.13u w=84u ng=21 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1240 -190 1240 -210 {lab=vdd}
C {lab_pin.sym} 1240 -210 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 1240 -130 1240 -110 {lab=x1}
C {lab_pin.sym} 1240 -110 0 1 {name=l14 sig_type=std_logic lab=x1}
N 1200 -160 1180 -160 {lab=vdd}
C {lab_pin.sym} 1180 -160 0 0 {name=l15 sig_type=std_logic lab=vdd}
N 1240 -160 1320 -160 {lab=vss}
C {lab_pin.sym} 1320 -160 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -160 0 0 {name=D2 l=0.13u w=84u ng=21 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1540 -190 1540 -210 {lab=vdd}
C {lab_pin.sym} 1540 -210 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 1540 -130 1540 -110 {lab=x2}
C {lab_pin.sym} 1540 -110 0 1 {name=l18 sig_type=std_logic lab=x2}
N 1500 -160 1480 -160 {lab=vdd}
C {lab_pin.sym} 1480 -160 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 1540 -160 1620 -160 {lab=vss}
C {lab_pin.sym} 1620 -160 0 1 {name=l20 sig_type=std_logic lab=vss}
T {tank cascodes take 12 of 96 um, so} 540 -320 0 0 0.3 0.3 {}
T {12.5 % of the signal reaches the tank (linearity)} 540 -290 0 0 0.3 0.3 {}
T {dump cascodes, the other 84 um} 1160 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M1 l=0.13u w=140u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 170 620 150 {lab=x1}
C {lab_pin.sym} 620 150 0 1 {name=l21 sig_type=std_logic lab=x1}
N 620 230 620 250 {lab=sp}
C {lab_pin.sym} 620 250 0 1 {name=l22 sig_type=std_logic lab=sp}
N 580 200 560 200 {lab=gp}
C {lab_pin.sym} 560 200 0 0 {name=l23 sig_type=std_logic lab=gp}
N 620 200 700 200 {lab=vss}
C {lab_pin.sym} 700 200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M2 l=0.13u w=140u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 170 920 150 {lab=x2}
C {lab_pin.sym} 920 150 0 1 {name=l25 sig_type=std_logic lab=x2}
N 920 230 920 250 {lab=sn}
C {lab_pin.sym} 920 250 0 1 {name=l26 sig_type=std_logic lab=sn}
N 880 200 860 200 {lab=gn}
C {lab_pin.sym} 860 200 0 0 {name=l27 sig_type=std_logic lab=gn}
N 920 200 1000 200 {lab=vss}
C {lab_pin.sym} 1000 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {140u/0.13u: 1.86 mA each, gm 22 mS} 540 300 0 0 0.3 0.3 {}
T {Cgs near 175 fF sets input Q near 2.5} 540 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=B l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 550 20 530 {lab=ilna}
C {lab_pin.sym} 20 530 0 1 {name=l29 sig_type=std_logic lab=ilna}
N 20 610 20 630 {lab=vss}
C {lab_pin.sym} 20 630 0 1 {name=l30 sig_type=std_logic lab=vss}
N -20 580 -40 580 {lab=ilna}
C {lab_pin.sym} -40 580 0 0 {name=l31 sig_type=std_logic lab=ilna}
N 20 580 100 580 {lab=vss}
C {lab_pin.sym} 100 580 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 300 580 0 0 {name=R1 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
N 300 550 300 530 {lab=ilna}
C {lab_pin.sym} 300 530 0 1 {name=l33 sig_type=std_logic lab=ilna}
N 300 610 300 630 {lab=gp}
C {lab_pin.sym} 300 630 0 1 {name=l34 sig_type=std_logic lab=gp}
C {sg13g2_pr/rppd.sym} 1060 580 0 0 {name=R2 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1060 550 1060 530 {lab=ilna}
C {lab_pin.sym} 1060 530 0 1 {name=l35 sig_type=std_logic lab=ilna}
N 1060 610 1060 630 {lab=gn}
C {lab_pin.sym} 1060 630 0 1 {name=l36 sig_type=std_logic lab=gn}
T {bias mirror at 1/17.5 of M1} -60 680 0 0 0.3 0.3 {}
T {10.4 kohm, far above the gate impedance} 240 680 0 0 0.3 0.3 {}
T {wire load estimate until drawn} -20 810 0 0 0.3 0.3 {}
C {capa.sym} 0 920 0 0 {name=CW1 m=1 value=10f}
N 0 890 0 870 {lab=x1}
C {lab_pin.sym} 0 870 0 1 {name=l37 sig_type=std_logic lab=x1}
N 0 950 0 970 {lab=vss}
C {lab_pin.sym} 0 970 0 1 {name=l38 sig_type=std_logic lab=vss}
C {capa.sym} 110 920 0 0 {name=CW2 m=1 value=10f}
N 110 890 110 870 {lab=x2}
C {lab_pin.sym} 110 870 0 1 {name=l39 sig_type=std_logic lab=x2}
N 110 950 110 970 {lab=vss}
C {lab_pin.sym} 110 970 0 1 {name=l40 sig_type=std_logic lab=vss}
C {capa.sym} 220 920 0 0 {name=CW3 m=1 value=5f}
N 220 890 220 870 {lab=gp}
C {lab_pin.sym} 220 870 0 1 {name=l41 sig_type=std_logic lab=gp}
N 220 950 220 970 {lab=vss}
C {lab_pin.sym} 220 970 0 1 {name=l42 sig_type=std_logic lab=vss}
C {capa.sym} 330 920 0 0 {name=CW4 m=1 value=5f}
N 330 890 330 870 {lab=gn}
C {lab_pin.sym} 330 870 0 1 {name=l43 sig_type=std_logic lab=gn}
N 330 950 330 970 {lab=vss}
C {lab_pin.sym} 330 970 0 1 {name=l44 sig_type=std_logic lab=vss}
C {capa.sym} 440 920 0 0 {name=CW5 m=1 value=5f}
N 440 890 440 870 {lab=sp}
C {lab_pin.sym} 440 870 0 1 {name=l45 sig_type=std_logic lab=sp}
N 440 950 440 970 {lab=vss}
C {lab_pin.sym} 440 970 0 1 {name=l46 sig_type=std_logic lab=vss}
C {capa.sym} 550 920 0 0 {name=CW6 m=1 value=5f}
N 550 890 550 870 {lab=sn}
C {lab_pin.sym} 550 870 0 1 {name=l47 sig_type=std_logic lab=sn}
N 550 950 550 970 {lab=vss}
C {lab_pin.sym} 550 970 0 1 {name=l48 sig_type=std_logic lab=vss}
C {capa.sym} 660 920 0 0 {name=CW7 m=1 value=5f}
N 660 890 660 870 {lab=lgp}
C {lab_pin.sym} 660 870 0 1 {name=l49 sig_type=std_logic lab=lgp}
N 660 950 660 970 {lab=vss}
C {lab_pin.sym} 660 970 0 1 {name=l50 sig_type=std_logic lab=vss}
C {capa.sym} 770 920 0 0 {name=CW8 m=1 value=5f}
N 770 890 770 870 {lab=lgn}
C {lab_pin.sym} 770 870 0 1 {name=l51 sig_type=std_logic lab=lgn}
N 770 950 770 970 {lab=vss}
C {lab_pin.sym} 770 970 0 1 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 880 920 0 0 {name=CW9 m=1 value=5f}
N 880 890 880 870 {lab=outp}
C {lab_pin.sym} 880 870 0 1 {name=l53 sig_type=std_logic lab=outp}
N 880 950 880 970 {lab=vss}
C {lab_pin.sym} 880 970 0 1 {name=l54 sig_type=std_logic lab=vss}
C {capa.sym} 990 920 0 0 {name=CW10 m=1 value=5f}
N 990 890 990 870 {lab=outn}
C {lab_pin.sym} 990 870 0 1 {name=l55 sig_type=std_logic lab=outn}
N 990 950 990 970 {lab=vss}
C {lab_pin.sym} 990 970 0 1 {name=l56 sig_type=std_logic lab=vss}
C {capa.sym} 1100 920 0 0 {name=CW11 m=1 value=5f}
N 1100 890 1100 870 {lab=ilna}
C {lab_pin.sym} 1100 870 0 1 {name=l57 sig_type=std_logic lab=ilna}
N 1100 950 1100 970 {lab=vss}
C {lab_pin.sym} 1100 970 0 1 {name=l58 sig_type=std_logic lab=vss}
