v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -320 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 -290 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=outp}
C {iopin.sym} -300 -230 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=ifol}
C {iopin.sym} -300 -170 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -140 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -120 0 0 {name=M1 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -150 320 -170 {lab=vdd}
C {lab_pin.sym} 320 -170 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 320 -90 320 -70 {lab=outp}
C {lab_pin.sym} 320 -70 0 1 {name=l2 sig_type=std_logic lab=outp}
N 280 -120 260 -120 {lab=inp}
C {lab_pin.sym} 260 -120 0 0 {name=l3 sig_type=std_logic lab=inp}
N 320 -120 400 -120 {lab=vss}
C {lab_pin.sym} 400 -120 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=M2 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 -150 620 -170 {lab=vdd}
C {lab_pin.sym} 620 -170 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 620 -90 620 -70 {lab=outn}
C {lab_pin.sym} 620 -70 0 1 {name=l6 sig_type=std_logic lab=outn}
N 580 -120 560 -120 {lab=inn}
C {lab_pin.sym} 560 -120 0 0 {name=l7 sig_type=std_logic lab=inn}
N 620 -120 700 -120 {lab=vss}
C {lab_pin.sym} 700 -120 0 1 {name=l8 sig_type=std_logic lab=vss}
T {120u/0.13u: 2.2 mA, gm 23 mS} 240 -280 0 0 0.3 0.3 {}
T {gain 0.8 into 200 fF at 3.6 GHz} 240 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=D l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 130 20 110 {lab=ifol}
C {lab_pin.sym} 20 110 0 1 {name=l9 sig_type=std_logic lab=ifol}
N 20 190 20 210 {lab=vss}
C {lab_pin.sym} 20 210 0 1 {name=l10 sig_type=std_logic lab=vss}
N -20 160 -40 160 {lab=ifol}
C {lab_pin.sym} -40 160 0 0 {name=l11 sig_type=std_logic lab=ifol}
N 20 160 100 160 {lab=vss}
C {lab_pin.sym} 100 160 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=S1 l=0.5u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 130 320 110 {lab=outp}
C {lab_pin.sym} 320 110 0 1 {name=l13 sig_type=std_logic lab=outp}
N 320 190 320 210 {lab=vss}
C {lab_pin.sym} 320 210 0 1 {name=l14 sig_type=std_logic lab=vss}
N 280 160 260 160 {lab=ifol}
C {lab_pin.sym} 260 160 0 0 {name=l15 sig_type=std_logic lab=ifol}
N 320 160 400 160 {lab=vss}
C {lab_pin.sym} 400 160 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=S2 l=0.5u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 130 620 110 {lab=outn}
C {lab_pin.sym} 620 110 0 1 {name=l17 sig_type=std_logic lab=outn}
N 620 190 620 210 {lab=vss}
C {lab_pin.sym} 620 210 0 1 {name=l18 sig_type=std_logic lab=vss}
N 580 160 560 160 {lab=ifol}
C {lab_pin.sym} 560 160 0 0 {name=l19 sig_type=std_logic lab=ifol}
N 620 160 700 160 {lab=vss}
C {lab_pin.sym} 700 160 0 1 {name=l20 sig_type=std_logic lab=vss}
T {sinks at 20x the diode} -60 260 0 0 0.3 0.3 {}
T {wire load estimate until drawn} -20 350 0 0 0.3 0.3 {}
C {capa.sym} 0 460 0 0 {name=CW1 m=1 value=10f}
N 0 430 0 410 {lab=outp}
C {lab_pin.sym} 0 410 0 1 {name=l21 sig_type=std_logic lab=outp}
N 0 490 0 510 {lab=vss}
C {lab_pin.sym} 0 510 0 1 {name=l22 sig_type=std_logic lab=vss}
C {capa.sym} 110 460 0 0 {name=CW2 m=1 value=10f}
N 110 430 110 410 {lab=outn}
C {lab_pin.sym} 110 410 0 1 {name=l23 sig_type=std_logic lab=outn}
N 110 490 110 510 {lab=vss}
C {lab_pin.sym} 110 510 0 1 {name=l24 sig_type=std_logic lab=vss}
C {capa.sym} 220 460 0 0 {name=CW3 m=1 value=5f}
N 220 430 220 410 {lab=ifol}
C {lab_pin.sym} 220 410 0 1 {name=l25 sig_type=std_logic lab=ifol}
N 220 490 220 510 {lab=vss}
C {lab_pin.sym} 220 510 0 1 {name=l26 sig_type=std_logic lab=vss}
