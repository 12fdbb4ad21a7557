* two tank halves with resistances known by hand
.subckt tank_core tankp tankn vtune itail vdd vss
* tankp: 0.1 + 0.2 ohm in series to the MIM plate
R1 tankp tankp__a 0.1
R2 tankp__a tankp__m 200m
XC1 tankp__m vss__b1 cap_cmim w=10u l=10u
* tankp: two varactor gates behind 1 and 3 ohm from node a
R3 tankp__a tankp__g1 1
R4 tankp__a tankp__g2 3
XV1 vtune__s1 tankp__g1 vtune__s1 vtune sg13_lv_nmos w=5u l=0.3u
XV2 vtune__s2 tankp__g2 vtune__s2 vtune sg13_lv_nmos w=5u l=0.3u
* tankp: the pair gate behind two 2 ohm resistors in parallel
R5 tankp tankp__p 2
R6 tankp tankp__p 2
XM2 tankn__d tankp__p tail vss sg13_lv_nmos w=4u l=0.13u
* tankn: the same with the varactor branches swapped and a 4 ohm pair gate
R7 tankn tankn__a 0.1
R8 tankn__a tankn__m 0.2
XC2 tankn__m vss__b2 cap_cmim w=10u l=10u
R9 tankn__a tankn__g1 3
R10 tankn__a tankn__g2 1
XV3 vtune__s3 tankn__g1 vtune__s3 vtune sg13_lv_nmos w=5u l=0.3u
XV4 vtune__s4 tankn__g2 vtune__s4 vtune sg13_lv_nmos w=5u l=0.3u
R11 tankn tankn__p 4
XM1 tankp__d tankn__p tail vss sg13_lv_nmos w=4u l=0.13u
* the bottom plates meet through 0.05 and 0.07 ohm of vss
R12 vss__b1 vss 0.05
R13 vss vss__b2 0.07
* tankp's varactor channels reach vtune through two 0.2 ohm paths, tankn's through two of 0.3 ohm
R14 vtune__s1 vtune 0.2
R15 vtune__s2 vtune 0.2
R16 vtune__s3 vtune 0.3
R17 vtune__s4 vtune 0.3
* a dummy with every terminal on vss counts in no group
XD vss vss vss vss sg13_lv_nmos w=4u l=0.13u
.ends tank_core
