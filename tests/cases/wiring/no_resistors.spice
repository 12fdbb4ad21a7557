* two tank halves with resistances known by hand
.subckt tank_core tankp tankn vtune itail vdd vss
* tankp: 0.1 + 0.2 ohm in series to the MIM plate
XC1 tankp__m vss__b1 cap_cmim w=10u l=10u
* tankp: two varactor gates behind 1 and 3 ohm from node a
XV1 vtune__s1 tankp__g1 vtune__s1 vtune sg13_lv_nmos w=5u l=0.3u
XV2 vtune__s2 tankp__g2 vtune__s2 vtune sg13_lv_nmos w=5u l=0.3u
* tankp: the pair gate behind two 2 ohm resistors in parallel
XM2 tankn__d tankp__p tail vss sg13_lv_nmos w=4u l=0.13u
* tankn: the same with the varactor branches swapped and a 4 ohm pair gate
XC2 tankn__m vss__b2 cap_cmim w=10u l=10u
XV3 vtune__s3 tankn__g1 vtune__s3 vtune sg13_lv_nmos w=5u l=0.3u
XV4 vtune__s4 tankn__g2 vtune__s4 vtune sg13_lv_nmos w=5u l=0.3u
XM1 tankp__d tankn__p tail vss sg13_lv_nmos w=4u l=0.13u
* the bottom plates meet through 0.05 and 0.07 ohm of vss
* tankp's varactor channels reach vtune through two 0.2 ohm paths, tankn's through two of 0.3 ohm
* a dummy with every terminal on vss counts in no group
XD vss vss vss vss sg13_lv_nmos w=4u l=0.13u
.ends tank_core
