* two tank halves with resistances known by hand
.subckt tank_core tankp tankn vtune itail vdd vss
* tankp: 0.1 + 0.2 ohm in series to the MIM plate
R1 tankp tankp__a 0.1
R2 tankp__a