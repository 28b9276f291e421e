.. ===========================================================================
.. failures.rst  design failures met on elacas, with cause and fix
.. ===========================================================================

=======================
Design failures
=======================

Each failure below was met in simulation while the first circuit was built.
The runs were ``signoff sim signoff/elacas.toml BENCH --corner tt`` unless a
note says otherwise.

1. GMF's gate-drain capacitance acts as a Miller capacitor
==========================================================

The first cut had C1 of 0.15 pF as planned, and the step settled slowly. The
capacitance seen at v1 at low frequency was about 0.9 pF. GMF's output device
has its drain on the cascode source, and the cascode isolates vout from it by
only about 68 times, so the Cgd of the 84 um device is multiplied by the gain
from v1 to vout. This is a parasitic nested-Miller loop. The explicit load on
v1 was cut to 10 fF, since the gates and this Miller term already give C1, and
C2 was raised to 0.98 pF, which places zA on p3 with gm3.

2. Overshoot after the summing-node kick
========================================

The large-signal step overshot by about 17% 10 ns after phi2 although the
loop gain showed about 96 degrees of margin by voltage injection. The kick on x
at phi2 drives v1 into its limit, and v1 recovers through the GMF path more
slowly than the loop. GMF's tail was set to 420 uA and C2 to 0.98 pF, which
brought the settling of the 0.5 V step to 0.03% near 40 ns at code 0 and 4 in
an ideal-switch run. A larger GMO (800 uA) cut the overshoot to 11.6% but left
a slower tail, and was not kept.

3. Gain error from feedthrough between x and vout
=================================================

With Cf drawn as exactly one 0.5 pF unit, the settled gain error was 0.155% at
tt. The capacitance left between x and vout by GMO's input device through its
cascode and by the open S_fb adds to Cf. Cf is drawn 0.6 fF short of a unit
(W = L = 15.65 um against 15.66 um), and the error fell to 0.029%.

4. Charge injection of S_fb
===========================

With the bootstrapped switches in place of ideal ones, the residues carried a
common offset of +45 to +60 mV. S_fb injects about 17 to 30 fC onto x as it
opens, which the loop multiplies by the noise gain. The offset is common to
every conversion and the residue rows remove the mean, as a pipeline's later
stages and digital correction do. The first conversion after reset differs from
the rest because the boost capacitors start empty, so every stage bench runs
one warm-up conversion before it judges.

5. OTA3 runs out of tail current at a high output
=================================================

At 1.3 V output, tt, the PMOS output devices of GMO and GMF deliver 20.6 and
13.8 uA less than their cascodes sink, because their source-drain voltage is
only 0.5 V. OTA3 must then source 34.4 uA of its 40 uA code-0 tail. In a
mismatch sample the offset between OTA1 and GMO adds gmo times that offset, and
OTA3's pair is fully steered. The gain then falls to about gmf A1 / GL. The
gain bench gave 92.5 dB nominal and 75.6 dB at worst over 30 samples, and
77.2 dB nominal at ss_cold, where the static part alone is about 47 uA.

OTA3 was scaled by 1.6 at its own current density, so the VB3 replica still
matches, and C2 was raised to 2.3 pF to put zA back on p3. GMO's tail was
raised to 760 uA, which keeps GMF's and OTA3's tails under 0.9 of it, and
OTA1's and OTA2's tails to 21 uA each. The gain over the same 30 samples is now
at least 95.6 dB, and at least 91.4 dB nominal at every corner
(``signoff sim signoff/elacas.toml gain`` at each corner).

7. GMO's tail in its linear region
==================================

The headroom bench showed GMO's tail 6.6 mV below its Vdsat at tt, carrying
532 uA of its planned 640 uA. The tail sits at x less the pair's Vgs, about
90 mV, and at 1 uA/um its Vdsat was 93 mV. Every tail and the vbn reference
diode were drawn three times wider, at 1/3 uA/um, which brought the Vdsat near
70 mV and the margin at tt to +11 mV.

6. Residues that moved with the time step
=========================================

The first stage run at tt gave 0.37% of residue error, with two of sixteen
conversions 3.3 mV away from the rest. Rerunning them at half the time step
moved the common offset from 52.8 to 43.4 mV and removed both outliers. The
charge that S_fb injects as it opens was not resolved at the default reltol of
1e-3 with a 0.1 ns step. Every simulation now runs at reltol 1e-4, which gave
the same residues as a 0.025 ns step within 1.5 mV of common offset and 0.1 mV
of spread, at no extra run time. The stage row then read 0.078%.

8. Windup after an over-range input (open)
==========================================

The residue bench applies 1.6 V with dac_p, which asks for 1.9 V at the
output. The output clips near 1.77 V at tt, x stays 40 mV low for the whole of
phase 2, and v1 and v2 run to 0.15 V and 0.50 V. v2 slews back at OTA2's tail
current into C2 (about 9 mV/ns) and is still 0.3 V from its level when S_fb
opens, so the next conversion comes out 2.2 mV low. Two fixes were weighed and
not built yet: clamps that bound v1 and v2 near their working levels, and a
faster OTA2 with a smaller C2 and the zeros placed again. The function row
stays on the pending list until one of them is built.

9. Bias levels that rise at the hot corners
===========================================

vb and vbc are each a diode plus a triode device with its gate at vdd, and the
triode device's drop grows as its mobility falls. From tt to ff_hot, vb rises
from 0.86 to 0.94 V and vbc from 0.98 to 1.14 V, while the devices' Vgs falls.
At ff_hot with the output at 0.5 V the GMO and GMF output cascodes then have
43 mV less than their Vdsat, and no vbc holds both them and GMF's input device
(an operating-point run of the amplifier at each corner, output at 0.5 V, not committed). The
same cascodes set the feedthrough between x and vout, so the gain error at
ff_hot (0.098%) comes from the same cause. Item 11 replaces the triode devices
with poly resistors.

10. A slow bias line inside the signal path
===========================================

The step's residual 60 ns after phi2 read -0.016 to -0.043% at every code and
every process, so the trim did not reach it. The cascode gate line vbc was fed
by 10 uA through a triode device of about 35 kohm. GMO's and GMF's cascodes
kicked it by 20 mV at every step, and it recovered with a time constant near
100 ns. A diagnostic run with vbc held by an ideal source (outside the product)
showed the true tail at +0.03 to +0.06% at 60 ns, which the recovery of vbc had
been cancelling at tt by accident.

vbc is now a diode replica at the cascodes' density on a 7.5 kohm poly
resistor, fed with 40 uA, and recovers within about 20 ns. C2 was then placed
again (1.2 to 1.5 pF were tried), so that the residual at 60 ns crosses zero
inside the code range at every process. Sections 2 and 3 of the design review
give the codes and figures of the sign-off run.

11. Level shifters that hold over temperature
=============================================

vb, vb3 and vbc now stack their diode replica on a poly resistor
(sky130_fd_pr__res_high_po) fed from IREF, in place of the triode device with
its gate at vdd. The drop then follows IREF and the resistor's spread (about
7% from ss_cold to ff_hot) instead of the mobility and the supply. The cascode
sources sit near 0.3 V at every corner. The headroom bench then showed GMO's
tail at -2 mV at ss_cold. Every tail and the vbn reference were drawn 1.5
times wider at the same current, and GMO's pair went from 128 to 176 um for a
lower Vgs. The least headroom is now +13 mV, at ss_cold
(``signoff sim signoff/elacas.toml headroom`` at each corner, schematic).

12. DC gain at a 1.3 V output once the tails were saturated
===========================================================

With GMO's and GMF's tails in saturation at ss_cold they carry their full
current, and the PMOS output devices then deliver more than OTA3's code-0 tail
can make up at a 1.3 V output. The gain bench read 81.2 dB at ss_cold. A
standing current of 35 uA from the bias cell into vout now takes the middle of
that share, and the nominal gain is above 96 dB at every corner.

Over 30 mismatch samples at ss_cold one amplifier of the 180 that the gain
bench draws still falls to 78.2 dB, at 1.1 V. Its OTA1 has 9 mV of offset,
mostly from the PMOS mirror, and GMO turns that into 47 uA that OTA3 must
supply. These attempts were made, each with
``signoff sim signoff/elacas.toml gain --corner ss_cold --samples 30``:

* A standing current of 30 uA. Three samples under 84 dB, the worst 78.7 dB.
* A standing current of 35 uA. One sample under 84 dB, 78.7 dB (kept).
* OTA1's and OTA2's mirrors at W = 8 um, L = 2 um, for less offset. Every
  sample at 99.9 dB or more, but the headline step at tt took 52.8 ns, so it was
  not kept.
* The same mirrors at W = 6 um, L = 1.5 um. One sample at 82.2 dB, and the step
  at tt took 44 to 47 ns. Not kept.
* With OTA1's and OTA2's mirrors later drawn at W = 8 um, L = 1 um for speed
  (item 21), one sample again fell to 76.7 dB at 1.3 V. A standing current of
  45 uA alone lifted it to 78.2 dB, and 25 uA left seven samples under 84 dB,
  so the failing samples ask for more source current than OTA3's code-0 tail
  holds.
* Fourteen base units in OTA3's tail instead of twelve, so that I3 = (0.7 +
  0.1 code) I3nom, with the standing current at 45 uA. Every sample at 92.2 dB
  or more (kept). The supply current at tt and code 7 rose from 1.380 to
  1.391 mA on the schematic cells, and on the trim bench's step deck with the
  schematic cells the production codes moved from 2, 4 and 6 to 1, 4 and 5 at
  ss, tt and ff.

The row dc_gain_mismatch_ss_cold is met.

13. Settling at the hot and cold corners with the code held (open)
==================================================================

The production code is chosen at 27 C and 1.8 V and kept. The residual at 60
ns then drifts with temperature and supply. At ff with code 5, diagnostic
step runs gave +0.004% at 27 C and 1.8 V, +0.022% at 27 C and 1.7 V, +0.043% at
125 C and 1.8 V, and +0.075% at 125 C and 1.7 V. So temperature gives about
twice the supply's share. A tail of 0.05 to 0.1% at 60 ns stretches the
settling to 75 to 90 ns at ss_hot and ff_hot. The attempts were these:

* The stiff vbc and C2 placed again (item 10). The trim now crosses zero inside
  the codes at every process, and tt settles within 40 ns. The hot corners
  stay at 75 to 90 ns.
* OTA3's tail from an ideal reference proportional to absolute temperature, in
  a diagnostic run only. At ss_hot with code 2 the residual read +0.050%
  against +0.052% without it, so gm3's fall with temperature is not the cause.
* The PMOS loads of GMO, GMF and OTA3 at L = 0.75 um. This halved the drift
  from 27 C to 125 C at ff (+0.038% against +0.071%), but the residual then
  moved only 0.003% a code, codes 0 were chosen at tt and ss, and tt took 41.1
  ns. Not kept.
* The standing current of item 12. The drift at ff was unchanged (+0.069%
  against +0.075%).

The drift comes from the output's large-signal conductance near the top of the
range, which grows at 125 C and 1.7 V, and v2 must then move further through
the slow path. The settling row stays on the pending list with its figures.

The trim bench now judges every code that the noisy procedure picks, and the
residues sit at their true levels since the offset fix (item 20). On the core
of item 21 the sign-off run read 42.2 ns at tt (code 6 of the set 2 to 6),
66.4 ns at ss_cold (code 4 of 0 to 4), 59.4 ns at ss_hot (code 0), 69.7 ns at
ff_cold and 163.5 ns at ff_hot (code 6 of 3 to 6). At ff_hot the step at the
production code read +0.048% at 60 ns and -0.029% at 150 ns. That second,
slower part was first put down to the residue level, from an ideal charge
pulse in place of S_fb's dummy at tt. It was the summing node's leakage, which
is negligible at tt, and item 23 gives its cause and fix. Since that fix the
hot corners keep the tail alone, and the frequency plan (section 3.3) gives
its size from the blocks bench: the error that GMO and GMF leave while v2
lags is 0.05 to 0.1% of the step, above the band at every corner.

14. Windup after an input below the range (open)
================================================

An input of 0.20 V with dac_n asks for -0.10 V. vout clips near 0.15 V, x rises
to 0.93 V, v1 runs to 1.77 V and v2 keeps rising into the next phase 1, up to
1.6 V. Once v1 is back, the loop holds it within about 60 mV of vb, so OTA2
discharges C2 with about 7 uA and v2 needs several hundred ns. The residue
bench now has this case at every corner. These attempts were made:

* A smaller C2 (2.3 to 1.3 pF). The over-range case improved from 0.28% to
  0.13% at tt, and the under-range case stayed near 1%.
* Switches that restore v1 to vb and v2 to vb3 in phase 1, in a diagnostic
  copy. The step then started from the wrong v2, overshot by 31% and took 107
  to 170 ns. Not kept.
* Clamps were worked out on paper. Antiparallel diodes to a bias line bound v2
  only to about 0.45 V and load the line with OTA2's full current. A follower
  clamp above v2 needs its PMOS gate below 0 V at ss_cold. None was built.

Two later changes bear on these rows. The offset fix (item 20) moved every
residue to its true level, and the function row now reads 2.02% at ff_hot and
0.49% at tt, the powerup row 1.95% and 0.27%. The plan's first lever, smaller
inner loads, was tried with the integrator placement (item 21): its third step,
with C2 of 0.58 pF and OTA2 at 38 uA, read 0.63% at tt, 0.11% at ss_cold and
0.31% at ff_hot on the residue bench (schematic cells, outside CI), so it cured
ff_hot but not tt, and that core failed other rows.

Part of the issue's first lever was tried as a bound. Ideal clamps, behavioural
current sources of 2 mS beyond the window in a diagnostic copy outside the
product, held v1 within 0.15 V of vb and v2 within 0.15 V of vb3. The residue
bench on the schematic cells then read 0.58% at ff_hot (1.83% without them),
0.33% at ss_hot (0.98%) and 0.33% at tt (0.42%). The internal nodes of that
run at ff_hot show why the bound is not enough. v2 must still come back about
0.18 V from the window's edge at OTA2's slew of about 5 mV/ns, and the clipped
output kicks the bias lines: vbc by -60 and +70 mV and vb by -13 mV, each back
within 50 to 100 ns. vb is GMF's reference, so 10 mV on it is a 25 uA error
at the output. After the over-range input the residue still read 4.6 mV from
the mean. A bound that helps would have to be narrower than the inner nodes'
own travel over the corners, and vb and vbc would have to hold while the output
clips. None was built.

The residue bench was also run on the three steps of the integrator placement
(item 21), on the schematic cells of their time without S_fb's dummy (outside
CI). The function row read 1.86, 1.19 and 0.31% at ff_hot and 0.66, 0.14 and
0.63% at tt, against 1.80% and 0.41% for the core as built on the same
harness, and the powerup bench read 1.96, 1.22 and 0.30% at ff_hot and 0.65,
0.12 and 0.61% at tt. v2 still ran from 0 V to 1.72 V in every step, so the smaller inner
loads shorten the recovery at some corners but bound nothing.

The function and powerup rows stay on the pending list.

15. Slow start of the tail line at power-up
===========================================

The powerup bench at ss_cold read 4 to 12% of error. vbn, the gate line of every
tail, was charged by 10 uA, and the tails' gates hold about 35 pF, so it took
2.5 us to reach its level after a 1 us supply ramp. The vbn branch now carries
40 uA through a diode four times wider, and the same conversions read 0.06% at
ss_cold (a diagnostic copy of the powerup bench without its out-of-range
conversions). The supply current at tt and code 7 rose to 1.38 mA.

16. Gain error from GMO's input through its cascode (open)
==========================================================

GMO's input device has x on its gate and its drain on the cascode source,
which follows vout through the cascode's finite isolation. At ff_hot the
isolation is lowest, and the gainerr bench read 0.22% on the schematic and
0.24% with the extracted core. Wider GMO inputs (item 11) raised it from 0.13%.
These attempts were made with the gainerr bench at ff_hot:

* Cascodes of GMO and GMF at L = 1 um. 0.117%, but the residual at 60 ns then
  spread over 6.7 codes from ss to ff, beyond the code range. Not kept.
* GMO's pair back at 128 um. 0.109%, and the step at tt took 45 ns. Not kept.
* Both together. 0.046%, but the step overshot by 21% and took 58 ns at ss.
  Not kept.

The drawing's own coupling was cut next. Every source and drain strip of a row
crossed every met2 track of the row, and the extraction coupled oo 13.1 fF and
fo 8.9 fF straight to vout. The strips now end at their own track, the tracks
lie under the diffusions that they serve, and in the cascodes' diffusion oo and
fo rise to a short track on the gate side, so no strip or track of vout meets
theirs. The extracted coupling fell to 11.8 and 7.7 fF, which the layout test
prints and bounds at 0.1 fF per um of cascode width. The gain error did not
move (0.2221% at ff_hot against 0.2230%), and the old extraction with both
capacitors deleted read 0.2230% as well, so this coupling is not the cause
(``signoff sim`` of the gainerr bench at ff_hot in a copy of the tree).

Part of the error belongs to the bottom of the range. The gainerr bench takes
its lower level at 0.5 V, where the output cascodes of GMO and GMF run closest
to the edge of saturation. With the lower input at 0.70, 0.75 and 0.80 V (an
output of 0.49, 0.59 and 0.69 V, upper output 1.29 V) the same bench read
0.24, 0.18 and 0.14% at ff_hot (schematic cells, outside CI). So about 0.1% of
the figure comes from the lowest 0.2 V of the range and the rest is spread
over it. Because the error grows that steeply there, the row also moves with
the output offset, which shifts the lower level: a dummy that moved the offset
by 3.6 mV moved the figure at tt by 0.013% (item 23).

The three steps of the integrator placement (item 21) were run on the gainerr
bench as well, each on the schematic cells of its time without S_fb's dummy
(outside CI). At ff_hot they read 0.189, 0.164 and 0.129%, against 0.239% for
the core as built on the same cells, and at tt 0.000, 0.022 and 0.003%. No
step brings ff_hot near 0.05%, and each keeps the cascodes of the core as
built.

The gain_error row stays on the pending list.

17. Extraction too large to simulate
====================================

Magic writes each finger of the core as its own transistor, 624 in all, and an
ngspice run of the gain bench with its six amplifiers needed about 3 GB. Thirty
mismatch samples in parallel were then killed for lack of memory. The benches
now simulate the extraction with parallel fingers merged into one device each
(38 devices) and shorted dummies dropped, written by scripts/merge_fingers.py
with every parasitic capacitor kept.

18. Crossings of the corners (one case open)
============================================

Each block's shortest bench was run once outside CI, on the extracted core,
at the crossings that the ranges allow: ss at -40 C and 1.9 V; ss with low
resistors and capacitors at -40 C and 125 C (1.7 V); ff with high resistors
and capacitors at -40 C (1.9 V) and 125 C (1.7 V). ff at 125 C and 1.7 V is the
ff_hot corner. The benches were headroom, gain, switch and ctrl, with headers
written for these conditions.

The control logic gave no errors at any crossing. The switches stayed under 74
ohm (bootstrapped) and 132 ohm (plain), and the DC gain at or above 91.8 dB.
The headroom was +11.6 mV or more at four crossings but -36.7 mV at ff, 125 C
with high resistors, where GMF's and GMO's output cascodes leave saturation at
a 0.5 V output. The poly level shift is IREF times a resistor that moves by
about 14% with its own corner, and the cascodes need a shift of at most about
0.37 V while GMO's pair needs at least about 0.25 V, so no single value holds
both crossings. The case stays listed on the pending list as
crossing_ff_hot_high_rc. A shift that tracks the devices (a current of the
form V/R through the same poly) is the fix that was not built.

19. Model agreement at the cold and slow corners
================================================

The model bench compares the 0.03% settling time of the stage model with the
transistors' at the same corner and trim code. The tail that sets the
transistors' settling is 0.01 to 0.05% of the step, so a model error of 0.01%
in the tail moves the crossing by tens of ns. Every parameter is taken from a
block simulation at the corner and code, and none was tuned by hand. These
extractions were tried, each at all five corners with the model bench:

* The blocks bench as it was, at a 0.9 V output, with its capacitances and one
  output conductance. 79.6 ns against 39.5 ns at tt. The model's crossover
  came out at 112 MHz against the measured 80.8 MHz, because OTA1's mirror
  pole turns GMF's current against GMO's near the crossover.
* The output capacitance fitted to the blocks bench's loop near the crossover,
  and the output conductance over the range from the gain bench's five levels.
  66.8% at tt, 40.7% at ss_cold, 28.0% at ss_hot, 46.9% at ff_cold and 31.2%
  at ff_hot. The model's residual at 60 ns sat about 3.5 codes above the
  transistors'.
* The blocks bench at the step's final level of 1.3 V, with C1 and C2 taken
  with their neighbouring nodes held, so that OTA3's Miller term, absent in the
  tail, is left out. 5.7% at tt, 23.6% at ss_cold, 20.3% at ss_hot, 40.8% at
  ff_cold and 11.9% at ff_hot. The hot tails now agree (+0.063% against
  +0.065% at 60 ns at ss_hot, +0.091% against +0.103% at ff_hot), while at
  ff_cold the transistors' tail stays more negative (-0.033% against -0.014%),
  and the model rings less at 30 to 40 ns because its first-order stages have
  no mirror pole.

The third extraction is kept, and the model_agreement row stays on the pending
list with its figures.

On the core of item 21, with the residues at their true levels, the sign-off
run reads 12.9% at tt, 2.4% at ss_cold, 124% at ss_hot, 29.6% at ff_cold and
31.8% at ff_hot. The transistors' tail then carried the drift of the summing
node's leakage (item 23), which the model does not have. With that leakage
balanced, the sign-off run reads 13.1% at tt, 2.5% at ss_cold, 21.4% at ss_hot,
29.2% at ff_cold and 15.5% at ff_hot. The model's tail at 60 ns now lies within
0.004% of the transistors' at both hot corners, but decays more slowly after
it. Item 26 brought the row within its limit at every corner.

20. Output offset from the charge of S_fb
=========================================

Item 4 left the charge that S_fb injects on x as a common offset, which the
residue rows remove as their mean. The residue bench read +43.7 mV at tt and
+31.6 to +61.4 mV over the five corners, highest at ff_cold. In the stage S_fb
leaves 21 fC on x at tt and 28 fC at ff_cold (a copy of the residue bench with
a probe in series with S_fb, not committed). The switch bench reads 16 to 17 fC
with an ideal source on the switch's other side, where vout in the stage dips
by 60 to 70 mV as the switch opens. These figures, and every other one up to
the last paragraph, come from the extracted core with the mirrors of OTA1 and
OTA2 at W = 16 um.

An NMOS dummy now sits on x with its drain and source tied together and its
gate on s_fb_b. It turns on at the edge that opens S_fb, and its channel takes
the charge back from x. Its gate is not boosted, so it needs the full width of
S_fb rather than half of it. The dummies below were tried in a copy of the
residue bench that judges the first two conversions only (not committed).

.. list-table::
   :header-rows: 1

   * - Dummy on x
     - tt (mV)
     - ss_cold (mV)
     - ss_hot (mV)
     - ff_cold (mV)
     - ff_hot (mV)
   * - none
     - 44.1
     - 39.2
     - 32.6
     - 61.2
     - 39.4
   * - PMOS, W = 18 um, gate on s_fb_b
     - 30.0
     - 27.2
     - 19.3
     - 43.3
     - 17.4
   * - NMOS, W = 9 um, gate on s_fb_b
     - 22.5
     - 21.8
     - 16.2
     - 31.2
     - 16.4
   * - NMOS, W = 18 um, gate on s_fb_b
     - 1.4
     - 6.5
     - -0.2
     - 3.0
     - -6.2

The NMOS of 18 um was kept. The residue bench then read +1.2 mV at tt, +4.8
mV at ss_cold, -1.4 mV at ss_hot, +2.7 mV at ff_cold and -9.0 mV at ff_hot
(``signoff sim`` of the residue bench at each corner). The stage and powerup
benches at tt read +0.9 and +0.7 mV, against +43.6 and +43.4 mV before. The
dummy adds 44 fF to x while it is on and 26 fF while it is off (an AC run of
the device alone at tt, not committed).

Two other figures moved with the offset, not with the dummy. A copy without
the dummy, in which an ideal current pulse into x cancels about the same charge
(outside the product), showed the same changes.

* The function row went from 0.37 to 0.45% at tt, 0.56 to 0.95% at ss_cold,
  0.58 to 0.64% at ss_hot, 0.53 to 0.43% at ff_cold and 1.17 to 1.34% at
  ff_hot. The conversions after the out-of-range inputs of item 14 set these
  figures. The ideal pulse read 1.01% at ss_cold and 1.30% at ff_hot.
* The headline step now ends at 1.30 V instead of about 1.34 V. At tt the noisy
  production procedure then picks code 2 in 0.1% of its trials, and code 2
  settles in 50.7 ns, so the settling row at tt reads 50.7 ns against 42.4 ns
  before (trim bench at tt). With the dummy held off the code set stayed at 3
  to 6, and with the ideal pulse it reached code 2 (49.3 ns). Code 4 settles in
  39.54 ns against 39.45 ns.

The residue bench was run again at each corner on the re-sized core, whose
mirrors of OTA1 and OTA2 are drawn at W = 8 um, with and without the dummy.
The offset reads +1.6 mV at tt, +5.5 mV at ss_cold, -1.1 mV at ss_hot, +2.0 mV
at ff_cold and -9.4 mV at ff_hot, against +44.3, +38.2, +31.7, +61.0 and +36.3
mV without it.

21. Settling on the integrator placement (open)
===============================================

The doublet placement of the first circuit holds zA on the output pole GL/CL,
and GL moves with the output level, temperature and supply, so the code held
from 27 C and 1.8 V leaves a tail of +0.05 to +0.09% at 60 ns at ss_hot and
ff_hot. The integrator placement puts both zeros near a third of wu, from
inner stages whose bandwidth gm1/C1 is near wu, so that no closed-loop pole
depends on GL. On the normalised linear model (wu = 1) its best settling is
about 20/wu with a 30% overshoot, 24/wu with 25% and 33/wu with 20%, so it
needs about twice the crossover that the doublet needs for the same time.
The attempts below were made on the stage's step deck (the trim bench's, on
the schematic cells) at code 4, with the loop gain of the trim bench and the
blocks bench, in runs outside CI. Every figure is the 0.03% settling of the
headline step.

* Inner stages at twice their gm (38 uA tails, pairs at L = 1.5 um), C2 cut to
  0.72 pF and GMF halved to pay for them. The step rang at about 50 MHz and
  settled in 74 to 111 ns, with a phase margin of 54 to 58 deg. OTA1's signal
  reaches v1 through its PMOS mirror, and at 100 MHz the blocks bench read
  v1 lagging x by 148 deg instead of 90 (first circuit, tt), so near the
  crossover GMF's path subtracted from GMO's.
* Mirrors of OTA1 and OTA2 at L = 0.5 um, pairs at W = 16 um and L = 2 um,
  C2 of 0.6 pF (a/wu = 0.50, b/wu2 = 0.069 on the blocks bench). The tails at
  60 ns fell to 0.01 to 0.06% at every corner, so GL no longer set them, but
  the step peaked 30% above its final value, and the procedure's codes settled
  in 45 to 69 ns, with a phase margin of 50 deg at tt. ss_hot and ss_cold set
  the worst figures.
* The same with more bandwidth for the current: GMO's pair at L = 0.35 um
  and its tail 20% larger, OTA1's pairs at L = 1.5 um (Cx from 0.55 to 0.40
  pF), GMF at 0.6 of its current and the standing current at 15 uA. The
  crossover rose to 117 MHz at tt and 84 MHz at ss_hot, the phase margin was
  58 to 61 deg, and the procedure's codes settled in 34 to 64 ns (tt 34 to
  45, ss_cold 46 to 64, ss_hot 55 to 56, ff_cold 40 to 47, ff_hot 61 to 62).
  The DC gain fell to 85.2 dB at ff_hot (82.7 dB at 1.37 V) and to 72 dB at
  1.3 V at ss_cold, because the short pairs and mirrors halve each inner
  stage's gain and the standing current no longer centres OTA3.

Two more variants kept the DC gain with L = 3 um pairs and L = 1 um mirrors.
Both measured a phase margin near 79 deg in the loop-gain run, but their
larger C1 left a/wu near 0.2 against b/wu2 of 0.024 to 0.040, and the step
oscillated for the whole phase 2 once GMF clipped (160 to 300 ns). The zeros
are then complex (gmf squared under 4 gmo gm3), and the loop is only
conditionally stable, as the plan's review found for a clipped GMF.

So within the 1.4 mA row the integrator placement meets neither the phase
margin and DC gain rows nor, at ss_hot, the settling together. The core keeps
the doublet placement, with the mirrors of OTA1 and OTA2 drawn at W = 8 um
instead of 16 um at the same L, which halves their gate area without losing
gain, raises the crossover by about 2% and cuts the excess phase of GMF's
path. The settling row stays on the pending list with its figures.

22. A weaker cascode bias line
==============================

The vbc branch was cut from 40 to 30 uA to pay for OTA3's two extra base
units. The residual at 60 ns then rose from +0.05 to +0.24% at ss_hot and from
+0.08 to +0.23% at ff_hot at the production codes, and those corners settled in
76 to 117 ns (step deck on the schematic cells, outside CI). vbc is still a
slow node inside the signal path (item 10), so its branch stays at 40 uA and
the supply row keeps about 9 uA of margin.

23. Leakage of the summing node at 125 C
========================================

At ff_hot the headline step read +0.048% at 60 ns and -0.029% at 150 ns
(item 13). The internal nodes of the trim bench's step deck at ff_hot with
code 6 (schematic cells, outside CI) showed x, v1 and v2 still to within
0.03 mV from 130 ns on, while vout rose at 1.1 uV/ns to the end of the 300 ns
phase. With x still, only a current out of x moves vout, through Cf. An
operating point of the devices on x at ff_hot (not committed) read 387 pA
from the dummy's two n+ junctions to the substrate and 41 pA net from S_fb,
whose n+ junction leaks 193 pA and whose p+ junction returns 137 pA. These are
the kit's junction models, the same at ss_hot as at ff_hot and about 2 pA at
27 C. The trim bench takes the final value at the end of its 300 ns phase, so
it read the drift as a tail: at ff_hot a slow negative part, and at ss_hot a
drift that met the tail's positive sign and shortened the figure. In a 47.5
ns phase 2 the drift is about 50 uV.

An off PMOS now sits on x with both junctions on x and its gate and n-well on
vdd (W = 28 um, L = 0.15 um). Its p+ junctions return what the n+ junctions of
S_fb and the dummy leak beyond S_fb's own p+ junction, and its gate does not
move, so it adds no charge at the clock's edges. In the step deck with W = 29
um the drift fell to -0.04 uV/ns at ff_hot and -0.13 uV/ns at ss_hot, and the
stage bench's offset stayed within 0.2 mV of its value without it.

A narrower, longer dummy was tried first (W = 6 um, L = 0.45 to 1 um, with a
PMOS of W = 12 um). It balanced the leakage as well, but its charge moved the
output offset by up to 18 mV, and the sign-off run read the gain error at tt
as 0.060% against 0.047%, because the offset moved the gainerr bench's lower
level further into the bottom of the range (item 16). Not kept.

The sign-off run of this revision reads the settling at 42.2 ns at tt (code 6
of the set 2 to 6), 66.2 ns at ss_cold (code 4 of 0 to 4), 96.6 ns at ss_hot
(code 0 of 0 to 4; 86.9 ns at the production code 2), 69.6 ns at ff_cold (code
6 of 3 to 6) and 92.3 ns at ff_hot (code 3 of 3 to 6; 85.0 ns at the
production code 4), against 163.5 ns at ff_hot and 59.4 ns at ss_hot before.
model_agreement moved from 124.2 to 21.4% at ss_hot and from 31.8 to 15.5% at
ff_hot. The other rows moved little: function 2.04% at ff_hot (2.02% before),
powerup 1.96% (1.95%), the noise estimate 760 uV at tt (751 uV), the output
offset -9.6 to +5.4 mV (-9.4 to +5.8 mV) and the gain error 0.047% at tt.


24. Residues carried into the next conversion through v2
=========================================================

Residues that alternate between the ends of the range, as a full-scale input
near Nyquist gives, missed the 0.1% of the function_typical row at tt. With
VIN alternating between 1.30 V (dac_p) and 0.50 V (dac_n), the worst residue
error after the mean read 0.107% at code 4 and 0.148% at code 6 (a copy of the
stage bench with that sequence, extracted core). The stage bench's ramp, whose
neighbouring residues lie at most 0.36 V apart, read 0.058%.

v2 sets OTA3's share of the output current, so it ends each phase 2 about
81 mV lower for every volt of residue above VCMX (0.925 V after 1.30 V and
0.989 V after 0.50 V at code 4). The unity-gain reset brings it back only
through OTA2, at the doublet's slow pole of about 30 ns, and the kick on x as
S_in takes a next input from the other end of the range first drove v1 and v2
8 mV further the wrong way. v2 started phase 2 at 0.947 V and 0.982 V, and the
next residue carried 0.8 to 1.5 mV for every volt of the one before it (pairs
of residues at code 4). The error left by the step itself was 0.5 mV between
the two ends.

These bounds were run on copies of the stage bench at tt with the sequence
above, with ideal elements added (diagnostic decks under build/, not
committed, so their figures can't be reproduced from the project):

* v2 held at a fixed level in phase 1 by an ideal switch. The alternating
  error fell to 0.025% at 0.95 V and 0.026% at 0.96 V, but the headline step
  at code 4 settled in 104.9, 72.3, 39.0, 58.5 and 92.2 ns with the level at
  0.93, 0.95, 0.96, 0.97 and 0.99 V (38.8 ns without the switch). The level
  must lie within a few mV of v2's own reset level at each corner and for
  each part, which no replica holds. Not built.
* OTA2's tail raised in phase 1 by an ideal current of 20, 40 and 80 uA. The
  error grew to 0.179, 0.210 and 0.268% (0.111% without, eight conversions),
  because each step of OTA2's tail current kicked vb, the reference of OTA2
  and GMF, by about 8 mV. Not built.
* A transconductance from v1 - vb into v2 in phase 1, as a helper stage would
  give. 0.1, 0.3 and 1 mS read 0.164, 0.035 and 0.173%, and 3 mS oscillated.
  The reset loop then holds two integrators, v1 and v2, and it rang at 1 mS,
  eight times OTA2's gm. Not built.
* A capacitor that follows vout while phase 2 lasts and is laid onto v2 when
  phase 1 starts, with ideal switches. It adds at once the charge that v2
  needs for its reset level, in proportion to the residue that it held. With
  110 fF the error read 0.014, 0.041 and 0.068% at codes 2, 4 and 6, and the
  carry fell to -0.1 to -0.25 mV per volt. 80 fF and 150 fF read 0.051% and
  0.036% at code 4.

The last was built. CC, a 0.1 pF MIM capacitor in elacas_amp, sits on vout
through a small transmission gate while s_fb is low and on v2 through another
while s_fb is high. With CC alone the headline step's residual at 60 ns rose
by about 0.015% of the step, and the production codes at 27 C and 1.8 V moved
from about 3.6, 1.7 and 4.2 to 5.4, 5.8 and 4.8 for tt, ss and ff. C2 was cut
from 1.36 to 1.31 pF, which brought them to 4.1, 4.5 and 3.6.

In the sign-off run of this revision the trim bench's alternating sequence
reads 0.044, 0.059 and 0.073% at tt for codes 3, 4 and 5, the codes that the
noisy procedure picks, and the function_alternating row holds it. A first
sign-off run that also ran it at the other corners, where no row judges it,
read 0.058% at ss_cold, 0.138% at ss_hot, 0.082% at ff_cold and 0.198% at
ff_hot. The sequence doubled the trim bench's time, and with two sign-off runs
at once the bench passed its 20 minutes at two corners, so it now runs at tt
alone. The other figures moved as follows:

* function_typical reads 0.068% against 0.058%. The ramp's errors now fall
  with the residue level, as the static gain error gives.
* The production code is 4 at every process, and neighbouring codes' readings
  lie 3.67 (tt), 3.19 (ss) and 4.22 (ff) times the reading's noise apart, so
  the procedure decides, against 2.49, 2.07 and 3.19 before.
* The residual moves about 0.012% of the step a code, against 0.008%, so the
  codes beside the production code settle later. The settling reads 50.4 ns
  at tt (code 3 of the set 3 to 5, picked in 1.9% of trials; 39.2 ns at code
  4), 75.9 ns at ss_cold, 105.3 ns at ss_hot, 71.2 ns at ff_cold and 90.3 ns
  at ff_hot, against 42.2, 66.2, 96.6, 69.6 and 92.3 ns.
* The gain error reads 0.073% at tt against 0.047%. The settled gain had
  depended on the residue before it. In a copy of the gainerr bench with its
  two inputs in reverse order, so that 1.30 V residues come first, the
  previous revision read 0.097% at tt, and the same cells with CC 0.080%,
  against 0.046% and 0.072% in the bench's own order (C2 of 1.36 pF in both).
  x is still settling through the slow path when S_fb opens, so what the
  reset leaves on x depends on where v2 started.
* The model now carries CC, which it lays onto v2 as S_fb closes.
  model_agreement reads 16.9% at tt, 10.6% at ss_cold, 18.3% at ss_hot,
  27.5% at ff_cold and 19.9% at ff_hot, against 13.1, 2.5, 21.4, 29.2 and
  15.5% before. The model without CC read 6.2, 32.3, 24.8, 8.8 and 3.8% on the
  same cells. Its first-order stages ring less than the transistors' in the
  main response, so its crossing of the band turns on hundredths of a percent
  of the tail (item 19), and the corners where one or the other model agrees
  follow from that rather than from CC.
* The output offset reads -11.1 to +4.8 mV.


25. Residues over the range carry the reset's kick (open)
=========================================================

Residues spread over the range in a scrambled order were reported at 0.068,
0.085, 0.101 and 0.117% at codes 3 to 6 at tt. That bench was outside the
project, with the clocks driven by kit buffers, the references behind 10 ohm
from their decoupling capacitor and VIN through 50 ohm. The production
procedure's noisy trials pick codes 3 to 5 at tt, so code 5 missed the
function_typical limit of 0.1%. The stage bench and the function_alternating
row had passed, for two reasons. The stage bench judges the production code
alone. The alternating residues lie at the two ends of the range in equal
numbers, so their mean centres a gain term.

The trim bench now runs that sequence in that environment at every code that
the procedure picks at tt, and the own row function_spread holds it. The
sign-off run of this revision reads 0.063, 0.079 and 0.095% at codes 3, 4 and
5 (extracted core), 0.005% under the limit at code 5. That is about 0.006%
under the reported figures at each code, which the row does not reproduce
exactly. The row reads each residue 0.1 ns before the first of the next
stage's enables crosses half the supply, because that switch's charge already
moves the capacitor as its enables switch. In a copy of the deck read at a fixed 97.0 to 97.4 ns, code 5
gave 0.087%. In the environment of the other stage benches, with the clocks
through 100 ohm, it gave 0.079%.

The cause was bounded on copies of the decks at tt with ideal elements added
(diagnostic decks under build/, not committed, so their figures can't be
reproduced from the project):

* The settled gain first. A copy of the gainerr conversions had five inputs
  at the mid reference and a 300 ns phase 2. At code 4 it read a gain error
  of -0.071% with phase 1 at 47.5 ns, and -0.005% with phase 1 at 247.5 ns.
  At the end of phase 1, x stood 0.03 to 0.21 mV below its level in phase 2,
  by an amount that followed the input's step onto Cs as phase 1 starts. So
  the gain error at tt was not GMO's input capacitance, as item 16 read it.
  It was the reset, which had not settled that kick when S_fb opened.
* The same with the spread sequence. Phase 1 at 247.5 ns read 0.030% at code
  3 and 0.052% at code 5, against 0.063 and 0.095%. The straight-fit gain was
  -0.006 and -0.043%, against -0.068 and -0.121%. The reset carries most of
  the error. Phase 2's tail at the reading carries the rest, and it grows
  with the code.
* As phase 1 starts, Cs's bottom plate steps from the last reference to the
  next input, and S_fb joins vout at the last residue to x. The amplifier
  takes that charge alone: x is 10 to 17 mV off for 5 to 10 ns, OTA1 is
  driven hard, and v1 and v2 are pushed from their reset levels. The
  doublet's slow term, about 30 ns, has not returned them when S_fb opens.
* x held on a fixed level by an ideal switch for the first 4 or 10 ns of
  phase 1, S_fb closed as before, read 0.045% and 0.041% at code 5 at 801.5
  mV, and 0.043% at 800.0 mV. The level need not be the amplifier's own. The
  small step that x makes when the switch releases it is the same in every
  conversion, and the reset settles it.
* An elacas_switch from x to VCMX, driven by ideal 5 ns enables through 100
  ohm, read 0.048% at code 5 and 0.027% at code 3.
* Levers that did not help, at code 5 with the codes not chosen again:

  - C2 cut to 0.32 pF in phase 1, the rest following v2 through an ideal
    buffer: 0.164%.
  - OTA2's gm doubled in phase 1 by an ideal 0.3 mS source: 0.092%. Tripled:
    0.324%.
  - CC never laid onto v2: 0.161%.
  - CC at 75 and 125 fF: 0.113 and 0.086%.
  - C2 at 1.25 and 1.37 pF: 0.111 and 0.078%.

Attempt 1, built and left out. The switch from x to VCMX needs an enable that
ends a few ns after phi1 rises. The stage's clocks, phi1, phi1e and phi2, have
no such edge, so the enable came from a delay on transistors:

- S_x, an elacas_switch from VCMX to x, was on while S_fb's enable was on,
  until phi1 had passed a line of kit dlygate4sd3_1 cells in elacas_ctrl.
- Synthesis took the line as a black box, and the flow kept its cells.
- The SDC took the line out of timing.
- The ctrl bench measured the hold on transistors.

Ten cells held x for 2.9 to 4.1 ns over the corners, not the 3.6 to 9.4 ns
that the kit's Liberty gives for them, so the line got fourteen (3.9 ns at
ss_cold to 5.6 ns at tt). The reset then settled closer to its own level, and
the production codes moved down by about two. With C2 at 1.47 pF every process
took code 5 and the noisy trials reached code 7 at tt. C2 at 1.42 pF gave code
5 at tt and 4 at ss and ff, with the trials picking 3 to 6.

The residue sequences were measured in two places:

- In a diagnostic copy with the ten-cell line and C2 at 1.31 pF,
  function_spread read 0.033, 0.043 and 0.056% at codes 3, 4 and 5.
- In the sign-off run of the cells with fourteen cells and C2 at 1.42 pF, the
  alternating sequence read 0.013 to 0.050% at codes 3 to 6. The trim bench
  at tt passed its 20 minutes with both sequences, so that run has no
  function_spread figure. The bench now runs four sequence runs at once, and
  on these cells it ends within its 20 minutes (about 10 minutes at tt in a
  clean clone's CI run).

The same run gave the other figures below, against this revision's:

- gain_error: 0.035% at tt (0.073%), 0.242% at ff_hot (0.282%), 0.083% at
  ss_hot, 0.0097% at ff_cold and 0.0084% at ss_cold.
- function_typical: 0.035% (0.068%).
- function: 1.93% at ff_hot (2.04%). powerup: 1.86% (2.02%).
- settling: 50.6 ns at tt, 66.9 ns at ss_cold, 88.9 ns at ss_hot, 70.1 ns at
  ff_cold and 87.6 ns at ff_hot.
- supply: 1.3999 mA (1.3918 mA), within 0.01% of the limit.

model_agreement, a listed miss, went from 16.9 to 26.9% at tt, from 10.6 to
20.0% at ss_cold, where it held, from 18.3 to 52.5% at ss_hot, from 27.5 to
54.8% at ff_cold and from 19.9 to 35.4% at ff_hot. Two things moved it:

- The transistors' hot steps settled sooner (82.2 and 80.5 ns at code 4),
  while the model, which had no hold, settled later with the larger C2 (125.3
  and 109.0 ns).
- A model that held x on VCMX while s_x was high read 96.6% at tt and 90.1% at
  ss_cold. Its reset has no offset to drift across while x is held, so the
  hold moved its residual at 60 ns by -0.04 to -0.06% of the step, against
  about -0.02% on the transistors.

A change that worsens a listed miss's figure by over a tenth is left out, so
the cells went back. The commits "Attempt: hold x on VCMX ..." and "Leave the
x hold out ..." keep the attempt. It can come back once the model follows the
reset of the transistors.


26. The model's reset and its transconductances' band
======================================================

Once CC was added (item 24), the model bench at tt read 32.6 ns against the
transistors' 39.2 ns at code 4, 16.9% apart against the limit of 15%, where it
had read 13.1% before. The row was missed at four corners already, so the miss
at tt gated nothing. The model's internal nodes were read beside the
transistors' (copies of the model bench's step deck and of the model's
testbench under build/, not committed), and two differences showed.

* The model kept the next stage's 1 pF on vout in phase 1. The blocks bench
  fits CL with that capacitor on vout, but the benches hold it at 0.85 V in
  phase 1 and put it on vout in phase 2 only. So as S_fb closed, x and vout
  joined 340 mV above VCMX in the model against a peak of 187 mV on the
  transistors, v1 ran to 72 mV against 33 mV, and v2 ended phase 1 59.8 mV
  above its phase-2 level against 49.1 mV. The CC lay-on came on top of that
  reset. A copy of the model with v2 alone moved by the 10.7 mV at the start
  of phase 2 settled in 55.4 ns, so the crossing turned on it.
* The model's main response rang less. At tt the transistors' error fell
  through zero at 26 ns to -0.27% of the step at 30 ns and entered the band
  from below. In the blocks bench's ports OTA2's and GMF's transconductances
  fall by about a tenth from 1 kHz to 10 MHz at every corner (128.1 to 115.7
  uS and 2834 to 2569 uS at tt), because their shared reference vb follows v1
  (it moved 4 to 5 mV while v1 swung 33 to 56 mV in the step). The model took
  them at 1 kHz, so its inner path carried too much of the main response.
  OTA1's transconductance also lags, by 17 degrees at 31.6 MHz and 42 degrees
  at 79 MHz, from its mirror pole, for which the model's three poles have no
  room. In a copy of the model a 0.5 ns lag on OTA1's current reproduced the
  undershoot (-0.19% at 30 ns) and settled in 39.9 ns at tt, but it adds a
  pole, its time constant is not a bench figure, and it read 20.2% at ff_cold.
  It is not built.

Two attempts were made, each run as the model bench at all five corners on
the cells of this revision (``signoff sim signoff/elacas.toml model``,
extracted core):

1. The next stage's capacitor held off vout while the next stage is held. CN
   is measured on a unit of its own in the blocks bench, and the model's
   testbenches close the next stage's switch while a reference switch is
   closed, which is phi2's high time with the benches' clocks. It read 22.8%
   at tt, 0.1% at ss_cold, 13.9% at ss_hot, 18.7% at ff_cold and 8.5% at
   ff_hot. x's kick now read 186 mV and v2 ended phase 1 3 mV from the
   transistors' level, but without the ringing the model reached the band at
   30.3 ns at tt.
2. Attempt 1 with every transconductance taken at 10 MHz, where the blocks
   bench already reads the inner capacitances, and each inner stage's
   conductance scaled with its gm, so that its gain at 1 kHz stays. It reads
   3.9% at tt, 13.3% at ss_cold, 7.8% at ss_hot, 9.8% at ff_cold and 12.4% at
   ff_hot, and is kept.

The band moves the figures. Copies of the model on the saved parameters of
attempt 1 read, with every transconductance at 3 MHz, 16.3% at tt and 16.8%
at ff_cold, and at 30 MHz 1.9% at tt and 15.4% at ff_hot. C1 taken in the
loop at 10 MHz instead of held read 19.5% at tt, and C2 with OTA3's Miller
term 18.1% at tt and 61.6% at ff_cold.

The row is met at every corner, with the least margin at ss_cold and ff_hot.
The figures agree for a different shape. At tt, ss_cold, ss_hot and ff_cold
the transistors undershoot by 0.2 to 0.9% of the step at 26 to 42 ns and the
model by at most 0.09%, and the model's peak is 0.9 to 2.0% of the step
lower. At tt the model enters the band from above at 37.6 ns and the
transistors from below at 39.2 ns.
