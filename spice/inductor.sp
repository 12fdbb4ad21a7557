* Lumped inductors of the stage, outside the drawn core

* single inductor, series R for Q at fq
.subckt inductor a b params: l=1n q=10 fq=3.6e9
l1 a mid {l}
r1 mid b {6.283185307*fq*l/q}
.ends inductor

* differential tank inductor: two uncoupled halves to the center tap, so its differential Q is the halves' Q
.subckt inductor_ct p n ct params: l=0.5n q=10 fq=3.6e9
xhalfp p ct inductor l={l} q={q} fq={fq}
xhalfn n ct inductor l={l} q={q} fq={fq}
.ends inductor_ct
