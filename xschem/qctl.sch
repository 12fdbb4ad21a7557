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
T {Q control with a vq follower into an rppd, sensed at its drain and mirrored 4:1 into the tail diode} -500 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MR l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -30 20 -50 {lab=iq}
C {lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=iq}
N 20 30 20 50 {lab=vss}
C {lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=vss}
N -20 0 -40 0 {lab=ng}
C {lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=ng}
N 20 0 100 0 {lab=vss}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {MR carries iq in weak inversion, ng is the mirror reference} -160 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MH l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 270 20 250 {lab=pt}
C {lab_pin.sym} 20 250 0 1 {name=l5 sig_type=std_logic lab=pt}
N 20 330 20 350 {lab=ng}
C {lab_pin.sym} 20 350 0 1 {name=l6 sig_type=std_logic lab=ng}
N -20 300 -40 300 {lab=iq}
C {lab_pin.sym} -40 300 0 0 {name=l7 sig_type=std_logic lab=iq}
N 20 300 100 300 {lab=vss}
C {lab_pin.sym} 100 300 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=RT w=1u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
N 300 270 300 250 {lab=ng}
C {lab_pin.sym} 300 250 0 1 {name=l9 sig_type=std_logic lab=ng}
N 300 330 300 350 {lab=vss}
C {lab_pin.sym} 300 350 0 1 {name=l10 sig_type=std_logic lab=vss}
T {MH holds the Vgs of MR across RT, about 26 kohm. This threshold current is} -160 380 0 0 0.25 0.25 {}
T {largest at ss and cold, where the ceiling is short} -160 405 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=PT l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 570 20 550 {lab=vdd}
C {lab_pin.sym} 20 550 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 20 630 20 650 {lab=pt}
C {lab_pin.sym} 20 650 0 1 {name=l12 sig_type=std_logic lab=pt}
N -20 600 -40 600 {lab=pt}
C {lab_pin.sym} -40 600 0 0 {name=l13 sig_type=std_logic lab=pt}
N 20 600 100 600 {lab=vdd}
C {lab_pin.sym} 100 600 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=PTO l=1u w=132u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 570 320 550 {lab=vdd}
C {lab_pin.sym} 320 550 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 320 630 320 650 {lab=itail}
C {lab_pin.sym} 320 650 0 1 {name=l16 sig_type=std_logic lab=itail}
N 280 600 260 600 {lab=pt}
C {lab_pin.sym} 260 600 0 0 {name=l17 sig_type=std_logic lab=pt}
N 320 600 400 600 {lab=vdd}
C {lab_pin.sym} 400 600 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {PT is wide so that MH keeps 0.1 V above its Vdsat at slow_cold. PTO passes 3.3 times it to itail} -160 680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MF l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 270 920 250 {lab=xp}
C {lab_pin.sym} 920 250 0 1 {name=l19 sig_type=std_logic lab=xp}
N 920 330 920 350 {lab=s}
C {lab_pin.sym} 920 350 0 1 {name=l20 sig_type=std_logic lab=s}
N 880 300 860 300 {lab=vq}
C {lab_pin.sym} 860 300 0 0 {name=l21 sig_type=std_logic lab=vq}
N 920 300 1000 300 {lab=vss}
C {lab_pin.sym} 1000 300 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RF w=1u l=36u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1200 270 1200 250 {lab=s}
C {lab_pin.sym} 1200 250 0 1 {name=l23 sig_type=std_logic lab=s}
N 1200 330 1200 350 {lab=vss}
C {lab_pin.sym} 1200 350 0 1 {name=l24 sig_type=std_logic lab=vss}
T {MF is wide and in weak inversion, so it conducts from vq near 0.3 V at slow_cold.} 740 380 0 0 0.25 0.25 {}
T {Its Vgs falls about 0.65 mV/K, which gives most of the tail's rise with temperature at a held vq} 740 405 0 0 0.25 0.25 {}
T {RF about 9.4 kohm gives 4.8 mA/V of tail at slow_cold and 5.9 mA/V at fast_hot} 740 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=PS l=1u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -30 920 -50 {lab=vdd}
C {lab_pin.sym} 920 -50 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 920 30 920 50 {lab=xp}
C {lab_pin.sym} 920 50 0 1 {name=l26 sig_type=std_logic lab=xp}
N 880 0 860 0 {lab=yp}
C {lab_pin.sym} 860 0 0 0 {name=l27 sig_type=std_logic lab=yp}
N 920 0 1000 0 {lab=vdd}
C {lab_pin.sym} 1000 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=PO l=1u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -30 1220 -50 {lab=vdd}
C {lab_pin.sym} 1220 -50 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 1220 30 1220 50 {lab=itail}
C {lab_pin.sym} 1220 50 0 1 {name=l30 sig_type=std_logic lab=itail}
N 1180 0 1160 0 {lab=yp}
C {lab_pin.sym} 1160 0 0 0 {name=l31 sig_type=std_logic lab=yp}
N 1220 0 1300 0 {lab=vdd}
C {lab_pin.sym} 1300 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {PO is 4 PS, both L=1u. PS keeps 0.07 V above its Vdsat at 60 uA at slow_cold} 740 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=PC l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -330 920 -350 {lab=xp}
C {lab_pin.sym} 920 -350 0 1 {name=l33 sig_type=std_logic lab=xp}
N 920 -270 920 -250 {lab=yp}
C {lab_pin.sym} 920 -250 0 1 {name=l34 sig_type=std_logic lab=yp}
N 880 -300 860 -300 {lab=ng}
C {lab_pin.sym} 860 -300 0 0 {name=l35 sig_type=std_logic lab=ng}
N 920 -300 1000 -300 {lab=vdd}
C {lab_pin.sym} 1000 -300 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {PC has its gate on ng and holds xp near 0.85 V at slow_cold, clear of both MF and PS.} 740 -445 0 0 0.25 0.25 {}
T {At tt and fast_hot PC runs in triode and xp follows yp, which still senses MF.} 740 -420 0 0 0.25 0.25 {}
T {MF leaves saturation there only above about 0.9 V of vq, far above every setting} 740 -395 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MBC l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 -330 1520 -350 {lab=yp}
C {lab_pin.sym} 1520 -350 0 1 {name=l37 sig_type=std_logic lab=yp}
N 1520 -270 1520 -250 {lab=mb}
C {lab_pin.sym} 1520 -250 0 1 {name=l38 sig_type=std_logic lab=mb}
N 1480 -300 1460 -300 {lab=iq}
C {lab_pin.sym} 1460 -300 0 0 {name=l39 sig_type=std_logic lab=iq}
N 1520 -300 1600 -300 {lab=vss}
C {lab_pin.sym} 1600 -300 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=MB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 -130 1520 -150 {lab=mb}
C {lab_pin.sym} 1520 -150 0 1 {name=l41 sig_type=std_logic lab=mb}
N 1520 -70 1520 -50 {lab=vss}
C {lab_pin.sym} 1520 -50 0 1 {name=l42 sig_type=std_logic lab=vss}
N 1480 -100 1460 -100 {lab=ng}
C {lab_pin.sym} 1460 -100 0 0 {name=l43 sig_type=std_logic lab=ng}
N 1520 -100 1600 -100 {lab=vss}
C {lab_pin.sym} 1600 -100 0 1 {name=l44 sig_type=std_logic lab=vss}
T {MB sinks iq / 20, and four times it reaches itail as the share of iq.} 1660 -220 0 0 0.25 0.25 {}
T {MBC holds its drain still as VDD moves yp} 1660 -195 0 0 0.25 0.25 {}
T {wire load estimate, this cell is not drawn} -20 850 0 0 0.3 0.3 {}
C {capa.sym} 0 960 0 0 {name=CW1 m=1 value=3f}
N 0 930 0 910 {lab=iq}
C {lab_pin.sym} 0 910 0 1 {name=l45 sig_type=std_logic lab=iq}
N 0 990 0 1010 {lab=vss}
C {lab_pin.sym} 0 1010 0 1 {name=l46 sig_type=std_logic lab=vss}
C {capa.sym} 110 960 0 0 {name=CW2 m=1 value=3f}
N 110 930 110 910 {lab=ng}
C {lab_pin.sym} 110 910 0 1 {name=l47 sig_type=std_logic lab=ng}
N 110 990 110 1010 {lab=vss}
C {lab_pin.sym} 110 1010 0 1 {name=l48 sig_type=std_logic lab=vss}
C {capa.sym} 220 960 0 0 {name=CW3 m=1 value=3f}
N 220 930 220 910 {lab=pt}
C {lab_pin.sym} 220 910 0 1 {name=l49 sig_type=std_logic lab=pt}
N 220 990 220 1010 {lab=vss}
C {lab_pin.sym} 220 1010 0 1 {name=l50 sig_type=std_logic lab=vss}
C {capa.sym} 330 960 0 0 {name=CW4 m=1 value=3f}
N 330 930 330 910 {lab=yp}
C {lab_pin.sym} 330 910 0 1 {name=l51 sig_type=std_logic lab=yp}
N 330 990 330 1010 {lab=vss}
C {lab_pin.sym} 330 1010 0 1 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 440 960 0 0 {name=CW5 m=1 value=3f}
N 440 930 440 910 {lab=xp}
C {lab_pin.sym} 440 910 0 1 {name=l53 sig_type=std_logic lab=xp}
N 440 990 440 1010 {lab=vss}
C {lab_pin.sym} 440 1010 0 1 {name=l54 sig_type=std_logic lab=vss}
C {capa.sym} 550 960 0 0 {name=CW6 m=1 value=3f}
N 550 930 550 910 {lab=s}
C {lab_pin.sym} 550 910 0 1 {name=l55 sig_type=std_logic lab=s}
N 550 990 550 1010 {lab=vss}
C {lab_pin.sym} 550 1010 0 1 {name=l56 sig_type=std_logic lab=vss}
C {capa.sym} 660 960 0 0 {name=CW7 m=1 value=3f}
N 660 930 660 910 {lab=mb}
C {lab_pin.sym} 660 910 0 1 {name=l57 sig_type=std_logic lab=mb}
N 660 990 660 1010 {lab=vss}
C {lab_pin.sym} 660 1010 0 1 {name=l58 sig_type=std_logic lab=vss}
C {capa.sym} 770 960 0 0 {name=CW8 m=1 value=3f}
N 770 930 770 910 {lab=itail}
C {lab_pin.sym} 770 910 0 1 {name=l59 sig_type=std_logic lab=itail}
N 770 990 770 1010 {lab=vss}
C {lab_pin.sym} 770 1010 0 1 {name=l60 sig_type=std_logic lab=vss}
