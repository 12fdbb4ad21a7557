v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vq}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=iq}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=itail}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -260 0 0 {name=P1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 -230 1020 -210 {lab=pd}
C {lab_pin.sym} 1020 -210 0 1 {name=l1 sig_type=std_logic lab=pd}
N 1020 -290 1020 -310 {lab=vdd}
C {lab_pin.sym} 1020 -310 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 980 -260 960 -260 {lab=pd}
C {lab_pin.sym} 960 -260 0 0 {name=l3 sig_type=std_logic lab=pd}
N 1020 -260 1100 -260 {lab=vdd}
C {lab_pin.sym} 1100 -260 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -260 0 0 {name=P2 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1300 -230 1300 -210 {lab=itail}
C {lab_pin.sym} 1300 -210 0 1 {name=l5 sig_type=std_logic lab=itail}
N 1300 -290 1300 -310 {lab=vdd}
C {lab_pin.sym} 1300 -310 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 1260 -260 1240 -260 {lab=pd}
C {lab_pin.sym} 1240 -260 0 0 {name=l7 sig_type=std_logic lab=pd}
N 1300 -260 1380 -260 {lab=vdd}
C {lab_pin.sym} 1380 -260 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {1:2 into the tail diode} 940 -400 0 0 0.3 0.3 {}
T {L=1u holds the ratio as VDD moves} 940 -370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -20 0 0 {name=MA l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 -50 740 -70 {lab=vdd}
C {lab_pin.sym} 740 -70 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 740 10 740 30 {lab=cs}
C {lab_pin.sym} 740 30 0 1 {name=l10 sig_type=std_logic lab=cs}
N 700 -20 680 -20 {lab=iq}
C {lab_pin.sym} 680 -20 0 0 {name=l11 sig_type=std_logic lab=iq}
N 740 -20 820 -20 {lab=vss}
C {lab_pin.sym} 820 -20 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -20 0 0 {name=MB l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 -50 1020 -70 {lab=pd}
C {lab_pin.sym} 1020 -70 0 1 {name=l13 sig_type=std_logic lab=pd}
N 1020 10 1020 30 {lab=cs}
C {lab_pin.sym} 1020 30 0 1 {name=l14 sig_type=std_logic lab=cs}
N 980 -20 960 -20 {lab=vq}
C {lab_pin.sym} 960 -20 0 0 {name=l15 sig_type=std_logic lab=vq}
N 1020 -20 1100 -20 {lab=vss}
C {lab_pin.sym} 1100 -20 0 1 {name=l16 sig_type=std_logic lab=vss}
T {vq above Vref steers iq to the tail} 660 80 0 0 0.3 0.3 {}
T {mirror, below it to VDD} 660 110 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -20 0 0 {name=R w=0.5u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -50 0 -70 {lab=iq}
C {lab_pin.sym} 0 -70 0 1 {name=l17 sig_type=std_logic lab=iq}
N 0 10 0 30 {lab=ng}
C {lab_pin.sym} 0 30 0 1 {name=l18 sig_type=std_logic lab=ng}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MD l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 190 20 170 {lab=ng}
C {lab_pin.sym} 20 170 0 1 {name=l19 sig_type=std_logic lab=ng}
N 20 250 20 270 {lab=vss}
C {lab_pin.sym} 20 270 0 1 {name=l20 sig_type=std_logic lab=vss}
N -20 220 -40 220 {lab=ng}
C {lab_pin.sym} -40 220 0 0 {name=l21 sig_type=std_logic lab=ng}
N 20 220 100 220 {lab=vss}
C {lab_pin.sym} 100 220 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 220 0 0 {name=MT l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 190 740 170 {lab=cs}
C {lab_pin.sym} 740 170 0 1 {name=l23 sig_type=std_logic lab=cs}
N 740 250 740 270 {lab=vss}
C {lab_pin.sym} 740 270 0 1 {name=l24 sig_type=std_logic lab=vss}
N 700 220 680 220 {lab=ng}
C {lab_pin.sym} 680 220 0 0 {name=l25 sig_type=std_logic lab=ng}
N 740 220 820 220 {lab=vss}
C {lab_pin.sym} 820 220 0 1 {name=l26 sig_type=std_logic lab=vss}
T {Vref = Vgs(MD) + iq x 1.6 kohm, near 0.6 V} -60 320 0 0 0.3 0.3 {}
T {wire load estimate until drawn} -20 450 0 0 0.3 0.3 {}
C {capa.sym} 0 560 0 0 {name=CW1 m=1 value=3f}
N 0 530 0 510 {lab=ng}
C {lab_pin.sym} 0 510 0 1 {name=l27 sig_type=std_logic lab=ng}
N 0 590 0 610 {lab=vss}
C {lab_pin.sym} 0 610 0 1 {name=l28 sig_type=std_logic lab=vss}
C {capa.sym} 110 560 0 0 {name=CW2 m=1 value=3f}
N 110 530 110 510 {lab=cs}
C {lab_pin.sym} 110 510 0 1 {name=l29 sig_type=std_logic lab=cs}
N 110 590 110 610 {lab=vss}
C {lab_pin.sym} 110 610 0 1 {name=l30 sig_type=std_logic lab=vss}
C {capa.sym} 220 560 0 0 {name=CW3 m=1 value=3f}
N 220 530 220 510 {lab=pd}
C {lab_pin.sym} 220 510 0 1 {name=l31 sig_type=std_logic lab=pd}
N 220 590 220 610 {lab=vss}
C {lab_pin.sym} 220 610 0 1 {name=l32 sig_type=std_logic lab=vss}
C {capa.sym} 330 560 0 0 {name=CW4 m=1 value=3f}
N 330 530 330 510 {lab=iq}
C {lab_pin.sym} 330 510 0 1 {name=l33 sig_type=std_logic lab=iq}
N 330 590 330 610 {lab=vss}
C {lab_pin.sym} 330 610 0 1 {name=l34 sig_type=std_logic lab=vss}
C {capa.sym} 440 560 0 0 {name=CW5 m=1 value=3f}
N 440 530 440 510 {lab=itail}
C {lab_pin.sym} 440 510 0 1 {name=l35 sig_type=std_logic lab=itail}
N 440 590 440 610 {lab=vss}
C {lab_pin.sym} 440 610 0 1 {name=l36 sig_type=std_logic lab=vss}
