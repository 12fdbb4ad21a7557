* Q-enhanced 3.6 GHz differential LC bandpass stage

* LNA with its input network, also simulated alone by the model bench
.subckt front_end inp inn tankp tankn ilna vdd vss

* gate inductors 10.1 nH tune the input resonance to 3.6 GHz with the coupling caps,
* source inductors 0.15 nH set the real part to 50 ohm per side with the gate inductors' loss
xlna inp inn lgp lgn gp gn sp sn tankp tankn ilna vdd vss lna
xlgp lgp gp inductor l=10.1n
xlgn lgn gn inductor l=10.1n
xlsp sp vss inductor l=0.15n
xlsn sn vss inductor l=0.15n

.ends front_end

* what hangs on vtune besides the varactors, also simulated alone by the model bench
.subckt tune_network vtune vdd vss

* isolated p-well of the varactors, sized as tank_core's drawn deep n-well. It stands for the two
* well junctions that the extraction does not give: p-well to n-buried layer on vtune, and
* n-buried layer to substrate on vdd.
xiso vtune vdd vss isolbox l=46.60u w=56.22u

* V_tune bypass: the varactors' even-order charge would otherwise beat on vtune through its 10 kohm
* drive and mix back into the band as IM3. 19 pF to VDD, since the setting is held against VDD.
xdecap_tune vtune vdd cap_cmim w=50u l=50u m=5

.ends tune_network

.subckt resonator inp inn outp outn vtune vq vdd vss

xfront inp inn tankp tankn ilna vdd vss front_end

* tank: 0.5 nH halves, center tap at VDD
xltank tankp tankn vdd inductor_ct l=0.5n
xcore tankp tankn vtune itail vdd vss tank_core

xtunenet vtune vdd vss tune_network

* buffer into the mixer
xfol tankp tankn outp outn ifol vdd vss follower

* bias and Q control
xbias ilna ifol iq vdd vss bias
xqctl vq iq itail vdd vss qctl

* supply decoupling, 30 pF of MIM
xdecap vdd vss cap_cmim w=50u l=50u m=8

.ends resonator
