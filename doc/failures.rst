Design failures
===============

Each failure met while designing the stage, with its cause and the fix. Where
an entry names no run, the runs were exploration decks of the first cut at
typical (tt, 1.2 V, 27 C) on the schematic. The later entries name their runs
and say whether the core was extracted.

Tail off, no Q enhancement
--------------------------

The first exploration netlist of ``tank_core`` mirrored the tail from a diode
on an internal node instead of the ``itail`` port, so the tail carried
0.1 uA and the pair gave no negative conductance. The diode now sits on
``itail`` itself.

Follower at 0.15 mA instead of 2 mA
-----------------------------------

The follower's current sinks had their gates on a net of their own instead of
the ``ifol`` diode. Each follower ran on 154 uA and the follower lost 8.4 dB
against the 200 fF load. With the sinks' gates on the diode the follower
carries 2.2 mA and loses 1.9 dB.

Q control stuck at half current
-------------------------------

The first ``qctl`` had 2.6 kohm degeneration in each steering branch and a
small PMOS diode (8 um) on the vq side. With vq at 1.14 V the vq device was
squeezed into deep triode between its source, lifted by the resistor, and the
PMOS diode's drain, so half of ``iq`` still went to VDD and the tail stopped
at 1.67 mA. At the low end of the tuning range 60 MHz could not be set
(85 MHz at best). The degeneration was removed, the PMOS diode widened to
16 um and the reference lowered from 0.9 V to 0.6 V (1.6 kohm instead of
2.6 kohm under a wider diode). The tail now spans 0.13 to 3.3 mA.

Tuning range too high
---------------------

With 200 um of varactor per half and 2 pF of MIM, f0 spanned 3.80 to 4.45 GHz
at typical, so 3.45 GHz was out of reach at every corner. The varactor went to
380 um x 0.5 um per half and the MIM down to 2.3 pF per half, which gives 3.20
to 4.04 GHz at typical with 60 MHz settable at both ends.

Input match off resonance
-------------------------

With 8 nH gate inductors the input looked like 99 - j95 ohm at 3.6 GHz. A
sign slip in the exploration script, which took the source's branch current
as flowing into the stage, made the reactance look inductive, and the first
correction (5.9 nH) went the wrong way (89 - j191 ohm). With the sign fixed,
10.1 nH gate inductors and 0.15 nH source inductors give 100.7 ohm and S11
below -30 dB at the 60 MHz setting.

Bias current moved with the supply
----------------------------------

The first constant-gm loop had no cascode on its wide NMOS. This kit's NMOS
shows about 20 mV/V of drain-induced threshold shift even at L = 8 um, so the
outputs moved about 3.2 % each way over 1.08 to 1.32 V, which the Q
enhancement turns into about 16 % of bandwidth. A cascode (MNCASC) on the wide
device, with its gate about 0.3 V above the diode through a second rppd,
holds the outputs within -0.9 % and +0.7 % at typical. Each branch still
holds one diode and every loop device stays in saturation at slow_cold.

Hold-off device removed from the start-up
-----------------------------------------

With the start-up injector disconnected, the loop still starts from leakage
during the 100 us ramp at tt and fast_hot. A weak hold-off device on the
diode node was tried so that the loop would stay off without the injector.
It fights the injector while the loop starts and serves only to make a broken
start-up visible, so it was taken out again. The planted fault (injector left
unconnected) now fails startup_slow at slow_cold (ratio 1.2e-6), where leakage
is too small to start the loop, and the healthy cell starts within 1.51 us at
every CI corner.

False operating point in the two-tone transient
-----------------------------------------------

At slow_cold the function bench read -11.5 dB of gain at 3.6 GHz and +1.2 dB at
3.1 GHz, while every AC sweep of the same setting was right. The transient's
DC solution had ``vtune`` at -7.8 V with 0.85 mA through its 10 kohm drive, a
state no device on that node can carry. The transient then relaxed it through
the 10 kohm and the varactors, so the tank sat near 3.1 GHz for the whole
window. The supply-current check passed because the false current added to
it. The benches now start both control nodes from their driven values with a
nodeset, and the operating-point check also refuses more than 10 uA into the
control pins (their junction leakage reaches 1.2 uA at fast_hot with V_tune at
the top of its range).

Q drifted with temperature
--------------------------

With vq held at its 27 C setting, the first ``qctl`` let the band go from
11 MHz at -40 C to 111 MHz at 85 C, even with V_tune set again for 3.6 GHz
(``make temperature``, tt, 1.2 V, schematic). It compared vq with a
reference made of a diode's Vgs and an rppd drop, and both moved up with
temperature, so the share of ``iq`` steered into the tail fell from 65 % to
30 %. Trimming the stage to 60 MHz at each temperature showed what the pair
needs: 1.23, 1.40 and 1.61 mA of tail at -40, 27 and 85 C, a rise of 31 %
while ``iq`` rises 73 %. So the tail has to be about half a copy of ``iq``
and half a current that is flat with temperature.

We made three attempts, the first two in exploration decks of ``qctl`` at
DC, which compared the tail current at the 27 C setting with the need at
-40 and 85 C.

1. A degenerated steering pair whose output carried a share of ``iq`` plus
   2 (vq - Vref) / RD, with a mirror of ``iq`` subtracted at the tail diode
   to set the share. To reach 3.2 mA at the top of the range, the subtracted
   and the steered currents had to be several times the tail's input, and
   the steered side ran out of headroom below 185 uA. Dropped.
2. The same pair with unequal sinks (SB larger than SA) and its difference
   current taken through a PMOS mirror, so that the share of ``iq`` is
   I(SB) - I(SA) and nothing has to be subtracted. The reference is two
   weak-inversion diodes over an rppd, whose falling Vgs cancels the rising
   iq R. With a 4 um reference resistor and a 125 um SB the stage gave 75,
   63, 60, 61 and 66 MHz at -40, 0, 27, 55 and 85 C, stable, with V_tune set
   again. The cold end sat near the 80 MHz edge of the window.
3. The reference resistor lengthened to 4.5 um and SB widened to 130 um,
   which moves a little more of the tail onto the flat part. ``make
   temperature`` gives 65.6, 59.1, 60.2, 64.8 and 72.1 MHz, every one on the
   stable branch. Both ends are wide by a few MHz because the reference
   bends (the ``iq R`` term grows faster than linearly with temperature).
   This is the present ``qctl``. The supply row moved from 54 to 67 MHz to
   59 to 60 MHz with it, because the flat part follows no supply at all.

Q control short at ss, 1.08 V, 85 C
-----------------------------------

The crossing runs of ``make crossings`` on the extracted core found the low
end of the tuning range at ss with wcs passives, 1.08 V and 85 C only 1.3 MHz
inside its limit (3.449 GHz), because the Q control ran out: at vq = 0.95 VDD
the band was still 63 MHz wide near 3.45 GHz. A DC deck of ``qctl`` at that
corner gave 2.1 mA of tail at most. The steering device MB sat in triode,
its source near 0.6 V and its drain held by the PMOS diode P1 at about
0.48 V. The PMOS mirrors were doubled in width (lower Vgs), the sinks SA and
SB widened by the same 100 um each (which raises the top of the range and
leaves their difference, the share of ``iq``, as it was), the steering pair
widened to 96 um and RD lengthened to 12 um to keep the slope near 10 mA/V
of tail. The top of the range at that corner went to 3.5 mA, and ``tune``
at slow_cold now finds 60 MHz settable down to 3.11 GHz (extracted core).
The temperature balance moved with it (76 MHz at -40 C, 63 MHz at 85 C), so
the reference resistor went from 4.5 um to 4.8 um, which gives 69.1, 60.6,
59.9, 62.5 and 66.7 MHz at -40, 0, 27, 55 and 85 C (``make temperature``,
extracted core).

Top of the tuning range lost to the drawn wiring
------------------------------------------------

The extracted core added 376 fF of wiring (most of it tankp and tankn to
vtune, about 84 fF a side), which lowered the core's own resonance by 3.4 %
and the stage's f0_high at slow_cold from 3.90 to 3.785 GHz. At the crossings
ff with wcs passives (1.08 V and 1.32 V, 85 C) f0_high fell to 3.747 and
3.741 GHz, under the 3.75 GHz limit, with V_tune already at the bottom of its
range (``make crossings``, extracted core). The tank MIM went from two
27.6 um squares to two 26.8 um squares per half (2.29 to 2.15 pF), which
gives 3.820 GHz at ff with wcs and 1.32 V and 3.866 GHz at slow_cold, while
the low end stays near 3.1 to 3.2 GHz, where the Q control and not the
capacitance sets it (``signoff sim benches/offline.toml tune``, extracted
core).

IIP3 short of the stretch figure
--------------------------------

The first cut with the drawn core gave an IIP3 of -29.5 to -28.1 dBm on the
transistors at tt (``make twotone``, extracted core), against the -25 dBm
stretch figure. One-off schematic runs at -45 dBm told the mechanisms
apart. With the varactors replaced by linear capacitors the stage reached
-24.2 dBm (10 MHz spacing) and -24.7 dBm (2 MHz), so the pair alone is near
its square-law estimate and the varactors' C-V curve costs about 3.5 dB.
With vtune driven stiffly instead of through its 10 kohm the figures were
-27.6 and -28.0 dBm, because the varactors' even-order charge beats on
vtune at the tone spacing (223 uV at 10 MHz) and moves f0 at 2.7 GHz/V.
A larger pair overdrive would therefore buy little. The 60 MHz setting
already sits near the steepest point of the C-V curve, where its curvature
is smallest.

We made three recorded attempts, each with ``signoff sim benches/offline.toml
twotone --corner tt`` on the extracted core (the command that ``make
twotone`` runs). The figures are the worse of the two input levels (-50 and
-45 dBm per tone).

1. The first cut: -29.5 dBm at 10 MHz spacing, -28.5 dBm at 2 MHz.
2. A 19 pF MIM bypass from vtune to VDD in ``resonator.sp`` (and the tank
   MIM trimmed for the drawn wiring): -28.0 and -28.3 dBm. The bypass
   removes most of the beat at 10 MHz and little at 2 MHz, where its
   impedance is still near the 10 kohm drive.
3. The same with 12 um instead of 16 um of tank cascode in ``lna`` (84 um of
   dump cascode), so that 12.5 % instead of 17 % of the signal current
   reaches the tank: -25.1 and -25.5 dBm. The gain at slow_cold falls from
   14.4 to 11.3 dB, which keeps 3.3 dB of margin over 8 dB, and the noise
   figure rises from 11.9 to 14.5 dB at slow_cold and from 10.7 to 13.1 dB
   at tt (``signoff sim signoff/resonator.toml ac60 noise``, extracted
   core), past the 12 dB stretch figure.

Attempt 3 is drawn. It brings IIP3 within 0.5 dB of its stretch figure and
costs the noise-figure stretch row. The two stretch rows trade against each
other at a fixed tank, because both are set by how much signal current
reaches it. The model's IIP3, which the stretch row judges, comes with the
model.

Operating point lost at the top of both controls
------------------------------------------------

After the Q control was rebuilt, ``tune`` failed at the crossing ss with bcs
passives, 1.08 V and -40 C (``make crossings``, extracted core). Searching
the top of the tuning range, it set V_tune to 5 % of VDD and vq to 95 %, and
ngspice's operating point failed through gmin stepping, source stepping and
the transient ramp, naming the isolated well's diode. No node is floating
there, and the same setting converges with a 1 Tohm shunt from every node
to ground (``.option rshunt=1e12``, 1 pS a node), which the stage decks now
carry. The operating-point check on supply and control currents still runs
after it.

Model IIP3 optimistic
---------------------

The first model read an IIP3 of -22.9 dBm at 2 MHz spacing and -22.4 dBm at
10 MHz (``signoff sim signoff/resonator.toml model --corner tt``, extracted
core), 2.2 to 2.6 dB above the transistors' -25.5 and -25.1 dBm at -50 dBm
per tone (``make twotone``). Its parameters were right at small signal: the
untrimmed model landed at 3.598 GHz and 60.0 MHz and its gain within 0.13 dB
of the transistors'. We made three attempts.

1. The vtune node in the model, with its 10 kohm drive and the 20 pF that
   the bypass and the well put on it, so that the varactors' even-order
   charge beats there as it does in the stage: -23.5 and -23.2 dBm.
2. A two-tone of the core alone, with the tank nodes driven at the swing of
   -45 dBm tones and vtune held, gave 0.101 uA of IM3 current at -56 degrees
   from the tones. The model's core gave 0.072 uA, almost all of it from the
   pair, because its tanh fit of the varactors' C-V over +-0.2 V put the
   curvature at the setting at -12 pF/V^2 per half. The setting sits near
   the C-V's inflection, and a local fit over +-0.1 V gives -37 pF/V^2. The
   core's differential capacitance with the tail on, from AC runs at DC
   offsets, bends by a further -1.2 pF/V^2 that the varactors do not explain
   and that comes mostly from the pair's own capacitance. Together with its
   conductance these AC runs predict 0.106 uA at -57 degrees, so the core's
   IM3 is quasi-static.
3. The model now takes the varactors' C-V as a polynomial about the setting
   and the rest of the core's capacitance curve from the AC runs at DC
   offsets: -25.4 and -25.1 dBm, within 0.4 dB of the transistors at every
   spacing and level.

With the pair taken from its conductance at 3.6 GHz instead of its DC
transfer, the model reads 1.5 dB optimistic, so the LNA, the follower and
the tank's common mode add about as much IM3 as the DC fit overstates the
pair. The model keeps the DC transfer, which its block bench measures.

The planted cascode fault found the same failure again at slow_cold. On the
patched copy the trim's third point put vq at the top of its range, as it
does on the stage as built, and there the operating point failed every
stepping method and ended the bench before gain could be judged. A junction
gmin of 100 pS instead of 1 pS (``.option gmin=1e-10``) converges at that
point, and ac60 at the three corners of the stage as built gave the same
figures with it to 0.01 % (``signoff sim signoff/resonator.toml ac60``,
extracted core). Set in every deck, though, it lost the operating point of
``tune`` at tt with V_tune at 5 % of VDD and vq at 0.87 V, where 1 pS
converges (the CI run of that change). A stage run whose operating point
fails is now run once more with 100 pS, and fails if that fails too. The
fault's ac60 then reads -0.06 dB of gain at slow_cold, through one such
second run, and ``tune`` at the three corners gave its figures of the sign-off
run without one.

Tank wiring in no figure
------------------------

The first drawn core was signed off with a capacitance-only extraction, so
its wiring resistance was in no figure. Magic's RC extraction of it gave
6.4 ohm from the tank port to the MIM plates, 12 to 14 ohm to the varactor
gates and 33 ohm to the pair's gates. With the tail off the core lost about
35 mS per half at 3.6 GHz, four times the coil, and ``ac60`` at tt found no
setting. The ``tank_loss`` bench on that layout could not even find a
resonance at 3.6 GHz at tt and fast_hot, because the wiring in series with
the MIM hid most of its capacitance (``signoff sim signoff/core.toml
tank_loss``, RC-extracted core: about 48 mS per half at the nearest point).

The core was redrawn with the tank nets on TopMetal1 and TopMetal2, the MIM
against the pair, via grids and varactor gate bands fed from both ends, and
both configurations now extract it with resistance. The port now sees
0.011 ohm to the MIM plates, 0.12 ohm to the varactor gates and 0.9 ohm to
the pair's gates (``doc/wiring.rst``), and ``tank_loss`` reads 2.40 to
2.58 mS per half at the three CI corners with 5 um x 0.3 um varactor
fingers.

One large via box reads as one contact
--------------------------------------

In the first redraw one TopVia1 box joined the varactor plate to the tank
plate. Magic writes a via box back as one contact with one node at its
centre, so the whole bank's current passed through one point, and the two
halves read 0.15 and 0.22 ohm. Every tank via is now a grid of single cuts,
and the halves agree within 0.5 %.

Sparse solver on the RC core with the RF model
----------------------------------------------

With the RC-extracted core and ``rfmode=1`` on its 256 varactor fingers, an
AC point of the stage took about 1.4 s with ngspice's default sparse solver,
so a 1501-point sweep would have taken half an hour. KLU takes a few
milliseconds a point, so the stage decks use it (not the noise deck, since
KLU breaks ``.noise``). Under KLU the operating point twice converged on a
false solution with VDD at 0.2 mV, vtune at -10 V and 2.4 A from the supply
(ac60 at tt, and at fast_hot with the controls at 0.27 V and 0.07 V). The
decks now nodeset VDD and both tank nodes as well as the controls, and a
stage run whose operating point is false (supply current under 5 mA, or more
than 10 uA into a control pin) is run again with 1 pS from every node to
ground, which converged on the right solution in both cases. The plain
Newton start never converges on this stage and took a third of each run, so
the first run goes straight to gmin stepping (``.option noopiter``). One
sweep (op, 61 coarse and 121 fine points) now takes about 5 s of CPU.

Varactors at L = 0.3 um on their budget
---------------------------------------

The first redraw kept 5 um fingers and shortened them to L = 0.3 um (128 a
half). ``tank_loss`` read 2.43, 2.40 and 2.58 mS per half at tt, slow_cold and
fast_hot, of which about 0.5 mS is not the varactors, so the varactors sat on
or just over their 2 mS. A study of single fingers with the RF model
(``benches/varactor_finger.py``) showed that the channel loss falls as L
squared while the overlap capacitance does not shrink, so a shorter bank needs
more fingers and less MIM for the same swing. At L = 0.2 um, 246 fingers a
half and 0.6 pF less MIM, ``tank_loss`` reads 1.58, 1.63 and 1.63 mS.

Q control centred on an assumed loss
------------------------------------

The first redesign of ``qctl`` was sized for a tail of about 2.7 mA at the
3.45 GHz end at slow_cold, which the plan estimated for the real loss. The
redrawn core lost less than that, and the stage with the RC core and the RF
model set 60 MHz with 1.2 to 1.9 mA: vq sat at the bottom of its range
(q_margin 0.67 to 0.78), the floor of 1.5 mA at fast_hot stopped the search
for the top of the tuning range at 3.82 GHz, and at slow_cold the setting sat
on the follower's knee, where the bandwidth moved 0.8 MHz per mV of vq
(``signoff sim signoff/resonator.toml ac60 tune``). The cell was centred
again on the measured currents: the floor now comes from a threshold current
that barely moves over the corners, the follower's resistor was doubled for
2.2 to 3.2 mA/V over the settings, and a second follower that turns on near
the top of vq reaches the ceiling. The top of the tuning range at tt moved
from 3.88 to 4.12 GHz and vq of the setting from 0.26 to 0.53 V.

Model's tank measured at the Q control's floor
----------------------------------------------

The model bench took the tank's own loss from a stage sweep with vq at
zero, which turned the tail off with the first Q control. The present one
keeps a floor of about 0.4 mA there, so that sweep holds part of the pair's
negative conductance: in the sign-off run at tt it gave 3.09 mS against
4.32 mS with the first core, the untrimmed model came out at 110 MHz, and
the model's trim scaled the pair's current by 0.54 to reach 60 MHz. Its
peak gain still agrees with the transistors' within 0.14 dB at every corner
(model_gain), but its pair and tank parameters no longer stand for the
transistors one by one, and its IIP3 rests on a pair scaled down by half.
Not fixed yet: the tank's loss has to be measured with the tail truly off,
for example by a block deck of the stage without ``qctl``.

Trim walked into a stale bracket at slow_cold
---------------------------------------------

With the varactor rows merged and each trim starting from prior slopes, the
first ``ac60`` at slow_cold took 22 sweeps. The q secant had learned its
slope from points at V_tune 0.36, 0.50 and 0.46 V, where the bandwidth moved
with V_tune as much as with vq (97, 162 and 199 MHz), so it sent vq to
0.79 V, past the onset of oscillation. The point it then found at
vq = 0.56 V lay at another V_tune and f0 (3.87 GHz, 26 MHz), and it stayed
as the narrow end of the q bracket while the trim crept toward it in
halving steps. The fix holds vq until f0 is within 30 MHz of 3.6 GHz, so
that every q secant works at one V_tune. The same bench then took six sweeps
(``signoff sim signoff/resonator.toml ac60 --corner slow_cold``, RC core,
merged rows).

False operating point of the merged rows at slow_cold
-----------------------------------------------------

The first point of every slow_cold trim (V_tune 0.356 V, vq 0.378 V) landed
under dynamic gmin stepping on a solution with 917 uA into the control pins,
which the operating-point check refused. The merged NQS instances take
another path through the solver than the 492 separate fingers did, and the
old retries (rshunt, then junction gmin) had not cleared a case like it in
the review's runs. Source stepping (``.option gminsteps=0``) is now the first
retry, and it found the true point in 4 s.

Merged rows off by 1.1 % at the lower setting
---------------------------------------------

With the varactors' outer fringe put back (see "Varactor model of the tank
core"), the fixed capacitance of the core rose by 0.49 pF per half and its
setting for 3.6 GHz moved down, from 0.401 to 0.342 V at tt. There the merged
rows read more loss than every finger on its own by 1.11 % at tt, 1.35 % at
slow_cold and 0.90 % at fast_hot, against 0.47, 0.56 and 0.40 % at the old
settings (``TANK_LOSS_FULL=1 signoff sim signoff/core.toml tank_loss`` at every
corner, RC-extracted core, before and after the fringe). The merged_loss row
allows 1 %, so ``signoff run signoff/core.toml`` fails it at tt.

The fringe itself is not the cause. At tt and 0.342 V the merged netlist
without the fringe is off by 1.17 % as well, and spreading the fringe over
every finger's own terminals moves the loss by 0.015 %. The cause is the well.
Magic extracts the p-well under a row as a chain of 38.4 ohm between the body
pieces of neighbouring fingers, with 110 ohm from each end to the taps, and a
merged row sends the body current of all 41 fingers through the one piece of
the finger that carries it. Putting every finger's body on that piece in the
full netlist gives the merged figure within 0.05 %. Nearer the bottom of
V_tune more of the gate's current goes to the well instead of the channel, so
the error grows as the setting falls.

The merged row had taken the terminals of the middle finger in netlist
order, which on the redrawn tail's layout was a row's end finger with a drain
node of its own behind a resistor. The merge now takes the middle finger among
those on the row's most common drain and source node, and with it the merged
rows read 0.62, 0.37 and 0.70 % more loss than every finger at tt, slow_cold
and fast_hot (the command of ``make merge-check``, RC-extracted core with the
tail at L = 2 um and the fringe). A merged row still sends its well current
through one piece of the well, so the figure grows as the setting falls. A row
whose body current is spread evenly over its fingers' well pieces (a voltage
source at the mean of their voltages and a current-controlled source into
each piece) came to 0.59 % at tt by hand on the earlier layout, and stays out
of the writer because it puts controlled sources beside every merged row.

Tail mirror lengthened at twice the width
-----------------------------------------

The tail followed the supply. With vq held at tt it read 1.325, 1.400 and
1.481 mA at 1.08, 1.2 and 1.32 V (11.2 %), because MT's drain follows VDD
from 0.53 to 0.75 V while MD sits at its own Vgs of 0.37 V. The planned fix,
L = 1 um with both widths doubled, took that only to 9.4 % (``make qctl``,
the held deck at tt on the schematic). The kit's NMOS keeps much of its
drain-induced threshold shift at long L (see Bias current moved with the
supply), and at an unchanged overdrive that shift sets the error. Keeping
the overdrive needed L = 4 um at four times the width for 5.5 %. Raising the
overdrive works as well as the length: the mirror is now L = 2 um at its
old widths (256 um and 16 um), the tail reads 1.366, 1.400 and 1.442 mA
(5.4 %), and MT keeps 0.16 V over its Vdsat of 0.25 V at the Q control's
ceiling at slow_cold. Holding MD's drain at the tail node's level was not
taken. The tail node sits 0.1 V below MD's gate at the slow_cold ceiling and
up to 0.38 V above it at 1.32 V, so a replica cascode over the diode can't
follow it, and an amplifier would be needed inside ``tank_core``.

Top of the tuning range lost at ff with wcs MIM
-----------------------------------------------

Once the writer put back the varactors' outer fringe (0.49 pF per half), the
crossing runs of ``make crossings`` found f0_high at 3.731 GHz at ff with wcs
passives and 85 C, at both 1.08 and 1.32 V, against the 3.75 GHz of the
specification's range. That crossing holds the most capacitance of all,
thin gate oxide and MIM 10 % high together, and the CI corners never combine
them. The fixed MIM per half went from two 26 x 14.75 um units to two
26 x 13.5 um units, about 0.1 pF less, which the bottom of the range (near
3.0 GHz at every corner) can spare.

Q control short at the bottom of the range, hot and at 1.08 V
-------------------------------------------------------------

The crossing runs of ``make crossings`` with the trimmed MIM met every locked
row, but ``q_margin`` (a row of our own, at least 0.15) read 0.045 at ff with
wcs passives and 0.070 at ss with wcs passives, both at 1.08 V and 85 C. The
tight end is the lowest f0 that ``tune`` finds, V_tune at 95 % of VDD and f0
near 3.0 GHz, far below the 3.45 GHz that the range needs. There the fully
inverted varactors, hot, carry the most channel loss, and the Q control turns
vq into tail current through rppd, which wcs makes 10 % high. The 60 MHz
setting at that end needs vq = 0.977 V at both supplies, because vq is
referred to vss, while the ceiling of the control at 1.08 V is 1.026 V. The
tail mirror at L = 2 um raised every setting's vq by 0.05 to 0.08 V as well.
The CI corners keep 0.18 at least. Not mended yet: the Q control's gain at the
top of its range has to rise without steepening the 0.5 MHz per mV at the
setting. Both cases are listed in ``signoff/pending``.

keeps a floor of about 0.4 mA there, so that sweep held part of the pair's
negative conductance. At tt it gave 3.10 mS, the untrimmed model came out at
110 MHz, and the model's trim scaled the pair's current by 0.54 to reach
60 MHz. Its peak gain still agreed with the transistors' within 0.12 dB, but
its IIP3 (-25.73 dBm) rested on a pair scaled down by half. The bench now
sweeps the stage at its setting with the Q control's output ended on a 0 V
source of its own and no current into the tail mirror, so the pair is off
and every other load stays on the tank. g_tank reads 5.02, 4.97 and
5.11 mS at tt, slow_cold and fast_hot, and the pair scale 0.970, 0.939 and
0.952. The rest of the scale is the pair's conductance at 3.6 GHz, which is 3
to 6 % smaller than the slope of its DC transfer. The stage's own admittance
at the setting less that with the tail off shows the same ratios. Because
the pair is off in that sweep, its capacitance at the setting's tail (12 to
13 fF) is added back to c_fix from a two-point deck of the core. The runs
were ``signoff sim signoff/resonator.toml model`` at each corner with the
RC-extracted core, before and after the change.

Model's compression from the solver's tolerance
-----------------------------------------------

The model's gain at the -40 dBm tone read 0.84 dB under its small-signal
gain at tt, against 0.15 dB for the transistors, and the gap stayed when the
pair's scale went from 0.54 to 0.97. With the model's vtune node held (a
c_tune of 1 F) it read 0.20 dB. In the 45 ns run vtune drifted by about
-4 mV at a steady rate, which moves the model's f0 by up to 15 MHz. The
drift shrank with the time step (-1.0 mV at 1 ps) and went away with the
two-tone tolerances, because the node integrates every current error into
25 pF behind 10 kohm. The tone deck now uses the two-tone tolerances, and
the model reads 0.19, 0.26 and 0.25 dB at tt, slow_cold and fast_hot. The
model's IIP3 was not affected, because its two-tone runs already used those
tolerances, and there vtune stayed within 0.1 mV over 600 ns.

Transient of ring30 stopped at its first step
---------------------------------------------

With the tail at L = 2 um and the trimmed MIM, the first whole ``.ci/run``
lost ``ring30`` at all three corners: each transient stopped 40 fs after the
operating point with "timestep too small" on a source node of the tail
mirror (``xdut.xcore.vss__label4xt28``). The bench ran with reltol 1e-5,
vntol 1e-9 and abstol 1e-14 A, because its late window holds microvolts.
Trapezoidal and gear integration failed alike. With abstol at 1e-13 A or at
the default 1e-12 A the same deck ran through and gave a decay ratio of
0.0227051 both ways at fast_hot, so abstol went back to its default. The
function and power benches, on the default tolerances, had not failed.
