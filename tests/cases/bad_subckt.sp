* deck that calls an unknown subcircuit
r1 in out 1k
c1 out 0 1n
xamp in out nosuch
.tran 1n 1u
.end
