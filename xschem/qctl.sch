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
T {Q control: two vq followers into resistors, sensed at PS and mirrored 4:1 into the tail diode, over a floor from a threshold current} -500 -560 0 0 0.3 0.3 {}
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
T {MH holds Vgs(MR) across RT, about 26 kohm. This threshold current, 12 to 14 uA,} -160 380 0 0 0.25 0.25 {}
T {hardly moves over the corners, so it sets the floor} -160 405 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=PT l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 570 20 550 {lab=vdd}
C {lab_pin.sym} 20 550 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 20 630 20 650 {lab=pt}
C {lab_pin.sym} 20 650 0 1 {name=l12 sig_type=std_logic lab=pt}
N -20 600 -40 600 {lab=pt}
C {lab_pin.sym} -40 600 0 0 {name=l13 sig_type=std_logic lab=pt}
N 20 600 100 600 {lab=vdd}
C {lab_pin.sym} 100 600 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=PTO l=1u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 570 320 550 {lab=vdd}
C {lab_pin.sym} 320 550 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 320 630 320 650 {lab=itail}
C {lab_pin.sym} 320 650 0 1 {name=l16 sig_type=std_logic lab=itail}
N 280 600 260 600 {lab=pt}
C {lab_pin.sym} 260 600 0 0 {name=l17 sig_type=std_logic lab=pt}
N 320 600 400 600 {lab=vdd}
C {lab_pin.sym} 400 600 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {PTO passes 1.25 times it to itail, a floor of 0.34, 0.43 and 0.65 mA of tail at slow_cold, tt} -160 680 0 0 0.25 0.25 {}
T {and fast_hot. iq more than doubles from slow_cold to fast_hot, so the floor takes little of it.} -160 705 0 0 0.25 0.25 {}
T {PT is wide so that MH keeps 0.1 V above its Vdsat at slow_cold} -160 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MQ l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 270 620 250 {lab=pq}
C {lab_pin.sym} 620 250 0 1 {name=l19 sig_type=std_logic lab=pq}
N 620 330 620 350 {lab=vss}
C {lab_pin.sym} 620 350 0 1 {name=l20 sig_type=std_logic lab=vss}
N 580 300 560 300 {lab=ng}
C {lab_pin.sym} 560 300 0 0 {name=l21 sig_type=std_logic lab=ng}
N 620 300 700 300 {lab=vss}
C {lab_pin.sym} 700 300 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=PQ l=1u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 570 620 550 {lab=vdd}
C {lab_pin.sym} 620 550 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 620 630 620 650 {lab=pq}
C {lab_pin.sym} 620 650 0 1 {name=l24 sig_type=std_logic lab=pq}
N 580 600 560 600 {lab=pq}
C {lab_pin.sym} 560 600 0 0 {name=l25 sig_type=std_logic lab=pq}
N 620 600 700 600 {lab=vdd}
C {lab_pin.sym} 700 600 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {MQ copies about iq / 5 into PQ} 440 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MF l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 270 920 250 {lab=xp}
C {lab_pin.sym} 920 250 0 1 {name=l27 sig_type=std_logic lab=xp}
N 920 330 920 350 {lab=s}
C {lab_pin.sym} 920 350 0 1 {name=l28 sig_type=std_logic lab=s}
N 880 300 860 300 {lab=vq}
C {lab_pin.sym} 860 300 0 0 {name=l29 sig_type=std_logic lab=vq}
N 920 300 1000 300 {lab=vss}
C {lab_pin.sym} 1000 300 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RF w=1u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1200 270 1200 250 {lab=s}
C {lab_pin.sym} 1200 250 0 1 {name=l31 sig_type=std_logic lab=s}
N 1200 330 1200 350 {lab=sh}
C {lab_pin.sym} 1200 350 0 1 {name=l32 sig_type=std_logic lab=sh}
C {sg13g2_pr/rhigh.sym} 1350 300 0 0 {name=RFH w=1u l=3u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1350 270 1350 250 {lab=sh}
C {lab_pin.sym} 1350 250 0 1 {name=l33 sig_type=std_logic lab=sh}
N 1350 330 1350 350 {lab=vss}
C {lab_pin.sym} 1350 350 0 1 {name=l34 sig_type=std_logic lab=vss}
T {MF is wide and in weak inversion, so its knee is short and its Vgs falls with temperature.} 740 400 0 0 0.25 0.25 {}
T {RF and RFH, about 20 kohm, give 2.2, 2.6 and 3.2 mA/V of tail at slow_cold, tt and fast_hot.} 740 425 0 0 0.25 0.25 {}
T {RFH is rhigh (TC1 -2300 ppm/K) and takes about a quarter of the drop. It lifts the tail's rise} 740 450 0 0 0.25 0.25 {}
T {with temperature at a held vq to about 0.2 %/K at tt, where the pair's gm alone needs 0.15 %/K} 740 475 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=PS l=1u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -30 920 -50 {lab=vdd}
C {lab_pin.sym} 920 -50 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 920 30 920 50 {lab=xp}
C {lab_pin.sym} 920 50 0 1 {name=l36 sig_type=std_logic lab=xp}
N 880 0 860 0 {lab=yp}
C {lab_pin.sym} 860 0 0 0 {name=l37 sig_type=std_logic lab=yp}
N 920 0 1000 0 {lab=vdd}
C {lab_pin.sym} 1000 0 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=PO l=1u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -30 1220 -50 {lab=vdd}
C {lab_pin.sym} 1220 -50 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 1220 30 1220 50 {lab=itail}
C {lab_pin.sym} 1220 50 0 1 {name=l40 sig_type=std_logic lab=itail}
N 1180 0 1160 0 {lab=yp}
C {lab_pin.sym} 1160 0 0 0 {name=l41 sig_type=std_logic lab=yp}
N 1220 0 1300 0 {lab=vdd}
C {lab_pin.sym} 1300 0 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {PO is 4 PS, both L=1u. PS keeps 70 mV above its Vdsat at the top of the span at slow_cold} 740 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=PC l=1u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -330 920 -350 {lab=xp}
C {lab_pin.sym} 920 -350 0 1 {name=l43 sig_type=std_logic lab=xp}
N 920 -270 920 -250 {lab=yp}
C {lab_pin.sym} 920 -250 0 1 {name=l44 sig_type=std_logic lab=yp}
N 880 -300 860 -300 {lab=ng}
C {lab_pin.sym} 860 -300 0 0 {name=l45 sig_type=std_logic lab=ng}
N 920 -300 1000 -300 {lab=vdd}
C {lab_pin.sym} 1000 -300 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {PC has its gate on ng and holds xp near 0.88 V at slow_cold, clear of both followers and PS.} 740 -470 0 0 0.25 0.25 {}
T {It is narrow and long so that 0.3 uA still gives it 0.5 V of Vsg.} 740 -445 0 0 0.25 0.25 {}
T {At tt and fast_hot PC runs in triode and xp follows yp, which still senses the followers.} 740 -420 0 0 0.25 0.25 {}
T {MF leaves saturation there only above 0.89 VDD at tt and 0.84 VDD at fast_hot, above every setting} 740 -395 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MBC l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 -330 1520 -350 {lab=yp}
C {lab_pin.sym} 1520 -350 0 1 {name=l47 sig_type=std_logic lab=yp}
N 1520 -270 1520 -250 {lab=mb}
C {lab_pin.sym} 1520 -250 0 1 {name=l48 sig_type=std_logic lab=mb}
N 1480 -300 1460 -300 {lab=iq}
C {lab_pin.sym} 1460 -300 0 0 {name=l49 sig_type=std_logic lab=iq}
N 1520 -300 1600 -300 {lab=vss}
C {lab_pin.sym} 1600 -300 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=MB l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 -130 1520 -150 {lab=mb}
C {lab_pin.sym} 1520 -150 0 1 {name=l51 sig_type=std_logic lab=mb}
N 1520 -70 1520 -50 {lab=vss}
C {lab_pin.sym} 1520 -50 0 1 {name=l52 sig_type=std_logic lab=vss}
N 1480 -100 1460 -100 {lab=ng}
C {lab_pin.sym} 1460 -100 0 0 {name=l53 sig_type=std_logic lab=ng}
N 1520 -100 1600 -100 {lab=vss}
C {lab_pin.sym} 1600 -100 0 1 {name=l54 sig_type=std_logic lab=vss}
T {MB biases PC with iq / 190 to iq / 130. It is small because this current} 1660 -220 0 0 0.25 0.25 {}
T {reaches the tail as well. MBC holds its drain still as VDD moves yp} 1660 -195 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MF2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 270 2120 250 {lab=xp}
C {lab_pin.sym} 2120 250 0 1 {name=l55 sig_type=std_logic lab=xp}
N 2120 330 2120 350 {lab=s2}
C {lab_pin.sym} 2120 350 0 1 {name=l56 sig_type=std_logic lab=s2}
N 2080 300 2060 300 {lab=vq}
C {lab_pin.sym} 2060 300 0 0 {name=l57 sig_type=std_logic lab=vq}
N 2120 300 2200 300 {lab=vss}
C {lab_pin.sym} 2200 300 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2400 300 0 0 {name=RF2 w=1u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2400 270 2400 250 {lab=s2}
C {lab_pin.sym} 2400 250 0 1 {name=l59 sig_type=std_logic lab=s2}
N 2400 330 2400 350 {lab=vss}
C {lab_pin.sym} 2400 350 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=PKT l=1u w=55u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2120 570 2120 550 {lab=vdd}
C {lab_pin.sym} 2120 550 0 1 {name=l61 sig_type=std_logic lab=vdd}
N 2120 630 2120 650 {lab=s2}
C {lab_pin.sym} 2120 650 0 1 {name=l62 sig_type=std_logic lab=s2}
N 2080 600 2060 600 {lab=pt}
C {lab_pin.sym} 2060 600 0 0 {name=l63 sig_type=std_logic lab=pt}
N 2120 600 2200 600 {lab=vdd}
C {lab_pin.sym} 2200 600 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=PKQ l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 570 2420 550 {lab=vdd}
C {lab_pin.sym} 2420 550 0 1 {name=l65 sig_type=std_logic lab=vdd}
N 2420 630 2420 650 {lab=s2}
C {lab_pin.sym} 2420 650 0 1 {name=l66 sig_type=std_logic lab=s2}
N 2380 600 2360 600 {lab=pq}
C {lab_pin.sym} 2360 600 0 0 {name=l67 sig_type=std_logic lab=pq}
N 2420 600 2500 600 {lab=vdd}
C {lab_pin.sym} 2500 600 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {MF2 steepens the top of the span for the ceiling at slow_cold. PKT and PKQ hold s2 at 0.48, 0.63} 1940 680 0 0 0.25 0.25 {}
T {and 0.82 V at slow_cold, tt and fast_hot, so MF2 turns on near vq = 0.75 V at slow_cold and tt} 1940 705 0 0 0.25 0.25 {}
T {and 0.87 V at fast_hot, above every 3.6 GHz setting. PKQ's share follows iq, which rises from} 1940 730 0 0 0.25 0.25 {}
T {slow_cold to tt about as fast as the Vgs of MF2 falls. PKT's flat share keeps s2 below xp at} 1940 755 0 0 0.25 0.25 {}
T {fast_hot, where MF2 would otherwise conduct backwards near the top of vq} 1940 780 0 0 0.25 0.25 {}
T {wire load estimate, this cell is not drawn} -20 850 0 0 0.3 0.3 {}
C {capa.sym} 0 960 0 0 {name=CW1 m=1 value=3f}
N 0 930 0 910 {lab=iq}
C {lab_pin.sym} 0 910 0 1 {name=l69 sig_type=std_logic lab=iq}
N 0 990 0 1010 {lab=vss}
C {lab_pin.sym} 0 1010 0 1 {name=l70 sig_type=std_logic lab=vss}
C {capa.sym} 110 960 0 0 {name=CW2 m=1 value=3f}
N 110 930 110 910 {lab=ng}
C {lab_pin.sym} 110 910 0 1 {name=l71 sig_type=std_logic lab=ng}
N 110 990 110 1010 {lab=vss}
C {lab_pin.sym} 110 1010 0 1 {name=l72 sig_type=std_logic lab=vss}
C {capa.sym} 220 960 0 0 {name=CW3 m=1 value=3f}
N 220 930 220 910 {lab=pt}
C {lab_pin.sym} 220 910 0 1 {name=l73 sig_type=std_logic lab=pt}
N 220 990 220 1010 {lab=vss}
C {lab_pin.sym} 220 1010 0 1 {name=l74 sig_type=std_logic lab=vss}
C {capa.sym} 330 960 0 0 {name=CW4 m=1 value=3f}
N 330 930 330 910 {lab=yp}
C {lab_pin.sym} 330 910 0 1 {name=l75 sig_type=std_logic lab=yp}
N 330 990 330 1010 {lab=vss}
C {lab_pin.sym} 330 1010 0 1 {name=l76 sig_type=std_logic lab=vss}
C {capa.sym} 440 960 0 0 {name=CW5 m=1 value=3f}
N 440 930 440 910 {lab=xp}
C {lab_pin.sym} 440 910 0 1 {name=l77 sig_type=std_logic lab=xp}
N 440 990 440 1010 {lab=vss}
C {lab_pin.sym} 440 1010 0 1 {name=l78 sig_type=std_logic lab=vss}
C {capa.sym} 550 960 0 0 {name=CW6 m=1 value=3f}
N 550 930 550 910 {lab=s}
C {lab_pin.sym} 550 910 0 1 {name=l79 sig_type=std_logic lab=s}
N 550 990 550 1010 {lab=vss}
C {lab_pin.sym} 550 1010 0 1 {name=l80 sig_type=std_logic lab=vss}
C {capa.sym} 660 960 0 0 {name=CW7 m=1 value=3f}
N 660 930 660 910 {lab=mb}
C {lab_pin.sym} 660 910 0 1 {name=l81 sig_type=std_logic lab=mb}
N 660 990 660 1010 {lab=vss}
C {lab_pin.sym} 660 1010 0 1 {name=l82 sig_type=std_logic lab=vss}
C {capa.sym} 770 960 0 0 {name=CW8 m=1 value=3f}
N 770 930 770 910 {lab=itail}
C {lab_pin.sym} 770 910 0 1 {name=l83 sig_type=std_logic lab=itail}
N 770 990 770 1010 {lab=vss}
C {lab_pin.sym} 770 1010 0 1 {name=l84 sig_type=std_logic lab=vss}
C {capa.sym} 880 960 0 0 {name=CW9 m=1 value=3f}
N 880 930 880 910 {lab=s2}
C {lab_pin.sym} 880 910 0 1 {name=l85 sig_type=std_logic lab=s2}
N 880 990 880 1010 {lab=vss}
C {lab_pin.sym} 880 1010 0 1 {name=l86 sig_type=std_logic lab=vss}
C {capa.sym} 990 960 0 0 {name=CW10 m=1 value=3f}
N 990 930 990 910 {lab=pq}
C {lab_pin.sym} 990 910 0 1 {name=l87 sig_type=std_logic lab=pq}
N 990 990 990 1010 {lab=vss}
C {lab_pin.sym} 990 1010 0 1 {name=l88 sig_type=std_logic lab=vss}
C {capa.sym} 1100 960 0 0 {name=CW11 m=1 value=3f}
N 1100 930 1100 910 {lab=sh}
C {lab_pin.sym} 1100 910 0 1 {name=l89 sig_type=std_logic lab=sh}
N 1100 990 1100 1010 {lab=vss}
C {lab_pin.sym} 1100 1010 0 1 {name=l90 sig_type=std_logic lab=vss}
