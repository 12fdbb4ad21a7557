v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -600 0 0 {name=p1 lab=ilna}
C {iopin.sym} -500 -560 0 0 {name=p2 lab=ifol}
C {iopin.sym} -500 -520 0 0 {name=p3 lab=iq}
C {iopin.sym} -500 -480 0 0 {name=p4 lab=vdd}
C {iopin.sym} -500 -440 0 0 {name=p5 lab=vss}
T {Outputs source about 100 uA each into
an NMOS diode of the receiving block} -520 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MPDIODE
l=4u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -470 0 1 {name=l1 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -530 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -500 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l4 sig_type=std_logic lab=pbias}
T {L=4u for low lambda
W/L=10 keeps Vsg near 0.59 V, which leaves
room for MNCASC and MNWIDE at 1.08 V} 110 -540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=MPMIRROR
l=4u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -470 0 1 {name=l5 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 520 -530 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -500 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -500 0 0 {name=l8 sig_type=std_logic lab=pbias}
T {Same size as MPDIODE, 1:1} 610 -540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=MPLNA
l=4u
w=160u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -470 0 1 {name=l9 sig_type=std_logic lab=ilna}
C {lab_pin.sym} 1020 -530 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -500 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -500 0 0 {name=l12 sig_type=std_logic lab=pbias}
T {16 fingers of 10u, 4x MPDIODE
L=4u holds the current to +0.6/-1.0 %
for port voltages from 0.3 V to VDD-0.35 V} 1110 -540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -500 0 0 {name=MPFOL
l=4u
w=160u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -470 0 1 {name=l13 sig_type=std_logic lab=ifol}
C {lab_pin.sym} 1520 -530 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -500 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -500 0 0 {name=l16 sig_type=std_logic lab=pbias}
T {16 fingers of 10u, 4x MPDIODE
w is the total width in this kit, so
change w with ng to keep 10u fingers} 1610 -540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -500 0 0 {name=MPQ
l=4u
w=160u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -470 0 1 {name=l17 sig_type=std_logic lab=iq}
C {lab_pin.sym} 2020 -530 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -500 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -500 0 0 {name=l20 sig_type=std_logic lab=pbias}
T {16 fingers of 10u, 4x MPDIODE
Tail of the Q-enhancement pair} 2110 -540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MNCASC
l=1u
w=160u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -280 0 1 {name=l21 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -220 0 1 {name=l22 sig_type=std_logic lab=inner}
C {lab_pin.sym} 20 -250 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -250 0 0 {name=l24 sig_type=std_logic lab=ncasc}
T {Keeps VDD off the drain of MNWIDE,
whose DIBL would otherwise move the
outputs about 6 % from 1.08 to 1.32 V
Wide and short for a low Vgs} 110 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNWIDE
l=2u
w=320u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l25 sig_type=std_logic lab=inner}
C {lab_pin.sym} 20 30 0 1 {name=l26 sig_type=std_logic lab=degen}
C {lab_pin.sym} 20 0 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l28 sig_type=std_logic lab=nbias}
T {16 copies of MNDIODE} 110 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MNDIODE
l=2u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -30 0 1 {name=l29 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 520 30 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l32 sig_type=std_logic lab=nbias}
T {gm/Id near 14 at 25 uA
L=2u as MNWIDE, enough once MNCASC
holds the drain of MNWIDE} 610 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -150 0 0 {name=MPPULL
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -120 0 1 {name=l33 sig_type=std_logic lab=start}
C {lab_pin.sym} 1020 -180 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -150 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -150 0 0 {name=l36 sig_type=std_logic lab=ncasc}
T {Weak pull-up of the sense inverter
About 50 nA once the loop runs} 1110 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MNSENSE
l=8u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 70 0 1 {name=l37 sig_type=std_logic lab=start}
C {lab_pin.sym} 1020 130 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 100 0 0 {name=l40 sig_type=std_logic lab=ncasc}
T {Sense inverter input, ncasc is near 0 V
while the loop is off and 0.5 to 0.7 V
once it runs} 1110 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -150 0 0 {name=MNSTART
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -180 0 1 {name=l41 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1520 -120 0 1 {name=l42 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1520 -150 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -150 0 0 {name=l44 sig_type=std_logic lab=start}
T {Start-up injector from pbias into nbias
Off once the loop runs, Vgs near -0.3 V} 1610 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 20 200 0 0 {name=RSET
w=1e-6
l=18.7e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 170 0 1 {name=l49 sig_type=std_logic lab=degen}
C {lab_pin.sym} 20 230 0 1 {name=l50 sig_type=std_logic lab=vss}
T {Sets the loop current, about 4.9 kohm
gm of MNDIODE follows 1/RSET} 130 160 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 520 -200 0 0 {name=RSHIFT
w=1e-6
l=48e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 -230 0 1 {name=l51 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 520 -170 0 1 {name=l52 sig_type=std_logic lab=nbias}
T {Lifts the MNCASC gate about 0.3 V
above nbias, tracking the loop current} 630 -240 0 0 0.25 0.25 {}
C {capa.sym} 1000 400 0 0 {name=C1
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1000 370 0 1 {name=l53 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1000 430 0 1 {name=l54 sig_type=std_logic lab=vss}
C {capa.sym} 1200 400 0 0 {name=C2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1200 370 0 1 {name=l55 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1200 430 0 1 {name=l56 sig_type=std_logic lab=vss}
C {capa.sym} 1400 400 0 0 {name=C3
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1400 370 0 1 {name=l57 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 1400 430 0 1 {name=l58 sig_type=std_logic lab=vss}
C {capa.sym} 1600 400 0 0 {name=C4
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1600 370 0 1 {name=l59 sig_type=std_logic lab=inner}
C {lab_pin.sym} 1600 430 0 1 {name=l60 sig_type=std_logic lab=vss}
C {capa.sym} 1800 400 0 0 {name=C5
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1800 370 0 1 {name=l61 sig_type=std_logic lab=degen}
C {lab_pin.sym} 1800 430 0 1 {name=l62 sig_type=std_logic lab=vss}
C {capa.sym} 2000 400 0 0 {name=C6
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2000 370 0 1 {name=l63 sig_type=std_logic lab=start}
C {lab_pin.sym} 2000 430 0 1 {name=l64 sig_type=std_logic lab=vss}
T {C1 to C6 are wire load estimates until the layout is drawn} 1000 460 0 0 0.25 0.25 {}
T {Constant-gm bias with start-up} -520 -700 0 0 0.35 0.35 {}
