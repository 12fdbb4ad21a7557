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
T {Q control: the tail current is a share of iq plus a current set by vq over an rppd, so that the pair keeps its gm over temperature} -500 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -20 0 0 {name=R w=0.5u l=4.8u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -50 0 -70 {lab=iq}
C {lab_pin.sym} 0 -70 0 1 {name=l1 sig_type=std_logic lab=iq}
N 0 10 0 30 {lab=nr}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=nr}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MR2 l=1u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 170 20 150 {lab=nr}
C {lab_pin.sym} 20 150 0 1 {name=l3 sig_type=std_logic lab=nr}
N 20 230 20 250 {lab=ng}
C {lab_pin.sym} 20 250 0 1 {name=l4 sig_type=std_logic lab=ng}
N -20 200 -40 200 {lab=nr}
C {lab_pin.sym} -40 200 0 0 {name=l5 sig_type=std_logic lab=nr}
N 20 200 100 200 {lab=vss}
C {lab_pin.sym} 100 200 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MR1 l=1u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 390 20 370 {lab=ng}
C {lab_pin.sym} 20 370 0 1 {name=l7 sig_type=std_logic lab=ng}
N 20 450 20 470 {lab=vss}
C {lab_pin.sym} 20 470 0 1 {name=l8 sig_type=std_logic lab=vss}
N -20 420 -40 420 {lab=ng}
C {lab_pin.sym} -40 420 0 0 {name=l9 sig_type=std_logic lab=ng}
N 20 420 100 420 {lab=vss}
C {lab_pin.sym} 100 420 0 1 {name=l10 sig_type=std_logic lab=vss}
T {Vref = 2 Vgs + iq R, near 0.75 V and flat within 15 mV over -40 to 85 C:} -160 520 0 0 0.3 0.3 {}
T {the weak-inversion diodes fall about as fast as iq R rises} -160 550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -20 0 0 {name=MA l=0.5u w=96u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 -50 520 -70 {lab=da}
C {lab_pin.sym} 520 -70 0 1 {name=l11 sig_type=std_logic lab=da}
N 520 10 520 30 {lab=sa}
C {lab_pin.sym} 520 30 0 1 {name=l12 sig_type=std_logic lab=sa}
N 480 -20 460 -20 {lab=iq}
C {lab_pin.sym} 460 -20 0 0 {name=l13 sig_type=std_logic lab=iq}
N 520 -20 600 -20 {lab=vss}
C {lab_pin.sym} 600 -20 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -20 0 0 {name=MB l=0.5u w=96u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 -50 920 -70 {lab=pd}
C {lab_pin.sym} 920 -70 0 1 {name=l15 sig_type=std_logic lab=pd}
N 920 10 920 30 {lab=sb}
C {lab_pin.sym} 920 30 0 1 {name=l16 sig_type=std_logic lab=sb}
N 880 -20 860 -20 {lab=vq}
C {lab_pin.sym} 860 -20 0 0 {name=l17 sig_type=std_logic lab=vq}
N 920 -20 1000 -20 {lab=vss}
C {lab_pin.sym} 1000 -20 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 700 140 0 0 {name=RD w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
N 700 110 700 90 {lab=sa}
C {lab_pin.sym} 700 90 0 1 {name=l19 sig_type=std_logic lab=sa}
N 700 170 700 190 {lab=sb}
C {lab_pin.sym} 700 190 0 1 {name=l20 sig_type=std_logic lab=sb}
T {RD about 6.2 kohm: 2 (vq - Vref) / RD is the flat part of the output} 440 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 380 0 0 {name=SA l=1u w=180u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 350 520 330 {lab=sa}
C {lab_pin.sym} 520 330 0 1 {name=l21 sig_type=std_logic lab=sa}
N 520 410 520 430 {lab=vss}
C {lab_pin.sym} 520 430 0 1 {name=l22 sig_type=std_logic lab=vss}
N 480 380 460 380 {lab=ng}
C {lab_pin.sym} 460 380 0 0 {name=l23 sig_type=std_logic lab=ng}
N 520 380 600 380 {lab=vss}
C {lab_pin.sym} 600 380 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 380 0 0 {name=SB l=1u w=230u ng=23 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 350 920 330 {lab=sb}
C {lab_pin.sym} 920 330 0 1 {name=l25 sig_type=std_logic lab=sb}
N 920 410 920 430 {lab=vss}
C {lab_pin.sym} 920 430 0 1 {name=l26 sig_type=std_logic lab=vss}
N 880 380 860 380 {lab=ng}
C {lab_pin.sym} 860 380 0 0 {name=l27 sig_type=std_logic lab=ng}
N 920 380 1000 380 {lab=vss}
C {lab_pin.sym} 1000 380 0 1 {name=l28 sig_type=std_logic lab=vss}
T {SB - SA, 0.3 iq, is the share of iq in the output, and SA + SB,} 440 480 0 0 0.3 0.3 {}
T {2.6 iq, the top of the control range: 3.4 mA of tail at ss, 1.08 V, 85 C} 440 510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=PA l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 -330 520 -350 {lab=vdd}
C {lab_pin.sym} 520 -350 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 520 -270 520 -250 {lab=da}
C {lab_pin.sym} 520 -250 0 1 {name=l30 sig_type=std_logic lab=da}
N 480 -300 460 -300 {lab=da}
C {lab_pin.sym} 460 -300 0 0 {name=l31 sig_type=std_logic lab=da}
N 520 -300 600 -300 {lab=vdd}
C {lab_pin.sym} 600 -300 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=PM l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -330 920 -350 {lab=vdd}
C {lab_pin.sym} 920 -350 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 920 -270 920 -250 {lab=pd}
C {lab_pin.sym} 920 -250 0 1 {name=l34 sig_type=std_logic lab=pd}
N 880 -300 860 -300 {lab=da}
C {lab_pin.sym} 860 -300 0 0 {name=l35 sig_type=std_logic lab=da}
N 920 -300 1000 -300 {lab=vdd}
C {lab_pin.sym} 1000 -300 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=P1 l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 -330 1320 -350 {lab=vdd}
C {lab_pin.sym} 1320 -350 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 1320 -270 1320 -250 {lab=pd}
C {lab_pin.sym} 1320 -250 0 1 {name=l38 sig_type=std_logic lab=pd}
N 1280 -300 1260 -300 {lab=pd}
C {lab_pin.sym} 1260 -300 0 0 {name=l39 sig_type=std_logic lab=pd}
N 1320 -300 1400 -300 {lab=vdd}
C {lab_pin.sym} 1400 -300 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=P2 l=1u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1720 -330 1720 -350 {lab=vdd}
C {lab_pin.sym} 1720 -350 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 1720 -270 1720 -250 {lab=itail}
C {lab_pin.sym} 1720 -250 0 1 {name=l42 sig_type=std_logic lab=itail}
N 1680 -300 1660 -300 {lab=pd}
C {lab_pin.sym} 1660 -300 0 0 {name=l43 sig_type=std_logic lab=pd}
N 1720 -300 1800 -300 {lab=vdd}
C {lab_pin.sym} 1800 -300 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {P1 takes I(MB) - I(MA), which is zero below the control range;} 440 -440 0 0 0.3 0.3 {}
T {P2 doubles it into the tail diode. L=1u holds the ratio as VDD moves} 440 -410 0 0 0.3 0.3 {}
T {wire load estimate, this cell is not drawn} -20 650 0 0 0.3 0.3 {}
C {capa.sym} 0 760 0 0 {name=CW1 m=1 value=3f}
N 0 730 0 710 {lab=ng}
C {lab_pin.sym} 0 710 0 1 {name=l45 sig_type=std_logic lab=ng}
N 0 790 0 810 {lab=vss}
C {lab_pin.sym} 0 810 0 1 {name=l46 sig_type=std_logic lab=vss}
C {capa.sym} 110 760 0 0 {name=CW2 m=1 value=3f}
N 110 730 110 710 {lab=nr}
C {lab_pin.sym} 110 710 0 1 {name=l47 sig_type=std_logic lab=nr}
N 110 790 110 810 {lab=vss}
C {lab_pin.sym} 110 810 0 1 {name=l48 sig_type=std_logic lab=vss}
C {capa.sym} 220 760 0 0 {name=CW3 m=1 value=3f}
N 220 730 220 710 {lab=sa}
C {lab_pin.sym} 220 710 0 1 {name=l49 sig_type=std_logic lab=sa}
N 220 790 220 810 {lab=vss}
C {lab_pin.sym} 220 810 0 1 {name=l50 sig_type=std_logic lab=vss}
C {capa.sym} 330 760 0 0 {name=CW4 m=1 value=3f}
N 330 730 330 710 {lab=sb}
C {lab_pin.sym} 330 710 0 1 {name=l51 sig_type=std_logic lab=sb}
N 330 790 330 810 {lab=vss}
C {lab_pin.sym} 330 810 0 1 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 440 760 0 0 {name=CW5 m=1 value=3f}
N 440 730 440 710 {lab=da}
C {lab_pin.sym} 440 710 0 1 {name=l53 sig_type=std_logic lab=da}
N 440 790 440 810 {lab=vss}
C {lab_pin.sym} 440 810 0 1 {name=l54 sig_type=std_logic lab=vss}
C {capa.sym} 550 760 0 0 {name=CW6 m=1 value=3f}
N 550 730 550 710 {lab=pd}
C {lab_pin.sym} 550 710 0 1 {name=l55 sig_type=std_logic lab=pd}
N 550 790 550 810 {lab=vss}
C {lab_pin.sym} 550 810 0 1 {name=l56 sig_type=std_logic lab=vss}
C {capa.sym} 660 760 0 0 {name=CW7 m=1 value=3f}
N 660 730 660 710 {lab=iq}
C {lab_pin.sym} 660 710 0 1 {name=l57 sig_type=std_logic lab=iq}
N 660 790 660 810 {lab=vss}
C {lab_pin.sym} 660 810 0 1 {name=l58 sig_type=std_logic lab=vss}
C {capa.sym} 770 760 0 0 {name=CW8 m=1 value=3f}
N 770 730 770 710 {lab=itail}
C {lab_pin.sym} 770 710 0 1 {name=l59 sig_type=std_logic lab=itail}
N 770 790 770 810 {lab=vss}
C {lab_pin.sym} 770 810 0 1 {name=l60 sig_type=std_logic lab=vss}
