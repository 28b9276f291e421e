.. ===========================================================================
.. frequency_plan.rst  zero placement, its sizing and the plan run
.. ===========================================================================

==============
Frequency plan
==============

1. Placement
============

The amplifier's gain from x to vout is

    A(s) = (gm3 a1 a2 + gmf a1 + gmo) / (GL + s CL),   a_i = gm_i / (G_i + s C_i)

and the loop gain in phase 2 is T = beta A with beta = Cf / (Cs + Cf + Cx).
With wu = beta gmo / CL, w1 = gm1 / C1, w2 = gm2 / C2 and inner stages that
integrate above their poles G_i / C_i, the zeros of A are the roots of

    s^2 + a s + b,   a = (gmf / gmo) w1,   b = (gm3 / gmo) w1 w2

They are real when a^2 >= 4 b, which with equal stage loads is the condition
gmf^2 >= 4 gmo gm3. The closed loop has the characteristic polynomial

    s^3 + (wu + pL) s^2 + wu a s + wu b,   pL = GL / CL

and the error of a step is E(s) = s^2 (s + pL) / (that polynomial). Two
placements follow from it.

* Doublet placement. The low zero zA ~ gm3 gm2 / (gmf C2) is held on the
  output pole pL, the high zero zB ~ a sits well below wu, and the loop is a
  single pole at wu that settles to 0.03% in 8.1 / wu. A closed-loop pole
  stays next to zA with the residue k = (zA - p)^2 |pL - zA| / (wu zA (zB -
  zA)), and its tail decays at zA, a few MHz. pL moves with GL, so the tail
  grows wherever GL differs from its value at the trim's production point.
* Integrator placement. Both zeros lie within about a third of wu, and pL is
  small beside wu in the s^2 coefficient, so no closed-loop pole depends on
  GL. The three closed-loop poles sit near wu / 3 and the loop is of type
  three above the stage poles, so its step must overshoot.

The integrator placement's settling was found on the normalised loop (wu = 1,
pL from 0.025 to 0.1, G1 = G2 = 0) by a search over a and b. The best figure
for each bound on the peak is given below.

.. list-table::
   :header-rows: 1

   * - Peak above the final value
     - a / wu
     - b / wu^2
     - 0.03% settling
   * - at most 20%
     - 0.33
     - 0.040
     - 33 / wu
   * - at most 25%
     - 0.45
     - 0.070
     - 24 / wu
   * - at most 30%
     - 0.50
     - 0.085
     - 21 / wu
   * - no bound (34%)
     - 0.88
     - 0.19
     - 19.5 / wu

So the integrator placement needs about three times the bandwidth of a
matched doublet for the same settling. For 40 ns with a 25% peak it needs wu
of 600 Mrad/s (95 MHz) at the slowest corner. The first circuit's loop crossed
at 84 MHz at tt and 61 MHz at ss_hot, and the gm of GMO's pair, which runs
near weak inversion from a reference current that is constant over
temperature, falls by about a quarter from 27 C to 125 C.

Two more bounds apply on transistors. The phase margin row asks for 55 deg,
and GMF's path adds to GMO's at the crossover with the stage's excess phase,
so a / wu is bounded to about 0.35 at the mirror poles that SKY130's PMOS
devices give. When GMF clips in the large step, the loop keeps only the paths
through gm3 and gmo, and with complex zeros (b / a^2 above about 0.3) it
oscillates, as the plan's review found for a clipped GMF.

2. Sizing on the integrator placement
=====================================

The placement was taken to transistors in the steps below, in diagnostic runs
outside CI: the trim bench's step deck on the schematic cells at code 4 or at
the codes that the production procedure chose, the trim bench's loop-gain
runs, and the blocks bench at tt (a, b and wu below are from its figures,
wu as beta gmo / CL). The design failures document, item 21, gives the cause
of each result.

.. list-table::
   :header-rows: 1

   * - Step
     - a / wu
     - b / wu^2
     - Crossover, tt / ss_hot
     - Phase margin
     - Settling over the corners
     - DC gain, worst
   * - first circuit (doublet)
     - 0.25
     - 0.0065
     - 84 / 61 MHz
     - 72 to 74 deg
     - 36 to 84 ns
     - 96.0 dB
   * - inner stages at twice their gm, GMF halved
     - 0.40
     - 0.075
     - 80 / 59 MHz
     - 54 to 58 deg
     - 74 to 111 ns
     - 94.2 dB
   * - fast mirrors, C2 = 1.6 C1
     - 0.50
     - 0.069
     - 89 MHz at tt
     - 50 deg at tt
     - 45 to 69 ns
     - 85.2 dB
   * - and Cx cut to 0.40 pF, GMO's current up 20%, GMF at 0.6
     - 0.34
     - 0.053
     - 117 / 84 MHz
     - 58 to 61 deg
     - 34 to 64 ns
     - 85.2 dB (72 dB at 1.3 V, ss_cold)
   * - long pairs and mirrors kept for the DC gain
     - 0.20 to 0.22
     - 0.024 to 0.040
     - 100 to 115 / 70 to 81 MHz
     - 78 to 80 deg
     - 96 to 300 ns, ringing once GMF clips
     - 93 to 96 dB

No step met the settling row at every corner together with the phase margin
and DC gain rows within the supply row. The core therefore keeps the doublet
placement, with the one change that helped every corner without costing a row:
the mirrors of OTA1 and OTA2 at W = 8 um instead of 16 um, at the same L of
1 um, which halves their gate area at the same gain. On the same deck the
procedure's codes then settled in 34.1 to 36.1 ns at tt and 40.8 to 43.6 ns at
ss_cold, where the first circuit took 35.7 ns at tt (code 4) and 45.7 ns at
ss_cold (code 2). Its hot corners
keep the tail that the doublet placement leaves, and the plan run below shows
the same.

3. Plan run
===========

The plan run judges a frequency plan by the robustness that the revised
placement must have (architecture and budgets, section 4.2). The headline step
(0.5 V, settled to 150 uV) must settle within the settling row's 40 ns at
every corner, with the output conductance GL and the inner stages'
conductances G1 and G2 each scaled by 0.5, 1 and 2 (27 combinations), and with
one trim code for each process that is chosen at 27 C and 1.8 V and held at
that process's corners. The run is started with ``make plan``. It prints its
table and writes it to build/plan/plan.txt, with a line for each corner and
model in build/plan/plan.csv and a line for each combination in
build/plan/plan_combinations.csv.

3.1 Figures and models
----------------------

The blocks and gain benches run through ``signoff sim`` on copies of the
sign-off configuration under build/plan, three corners at a time. They run at
every code from 0 to 7 at the 27 C, 1.8 V point of each process (tt, ss and
ff, with each process's passives and reference current), and at the held
codes at each corner, so no figure is interpolated by code. The blocks bench
is taken at the headline step's final level of 1.3 V, as the model bench
takes it.

Two models are run on these figures.

.. list-table::
   :header-rows: 1

   * - Model
     - Quantities
     - Step
   * - linear
     - A(s) of the architecture's section 4.1. C1 and C2 are the inner nodes
       with their neighbours held. Cs, Cf and Cx are derived as the model
       bench derives them, with Cf from the closed-loop gain and the stage
       cell's wire estimates on x and vout. CL is the output node with x held
       less Cf, plus the wire estimate, plus Cf (Cs + Cx)/(Cs + Cf + Cx). No
       quantity is fitted.
     - Closed-loop step from rest, by partial fractions
   * - stage
     - The timed real-number model with the model bench's parameters at the
       corner and code (its CL is fitted at the loop's crossover). The
       output-current curve (GL05 to GL13), G1 and G2 are scaled through the
       parameter values, and the model itself is unchanged.
     - A mid-range warm-up, a 1.6 V conversion decided dac_p, the headline
       conversion (1.3 V, dac_p), a 0.2 V conversion decided dac_n and the
       headline conversion again, at 10 MS/s except that each headline
       conversion keeps phi2 for 300 ns. The figure is the worse of the two
       headline steps.

Each model chooses its own code by the production procedure on its own
headline step at 27 C and 1.8 V: the reading 60 ns after phi2 less the reading
at the end of a 300 ns phase 2, the smallest magnitude, and the lower code on
a tie. The stage model's step for the choice is the model bench's step
testbench. Settling is measured as the trim bench measures it, from phi2's 50%
point to the last time outside 150 uV of the final value. A missing, garbled
or non-finite figure, a failed ngspice or Icarus run or an unstable closed
loop fails that corner, which then carries no figure, and the run exits
non-zero.

3.2 Result on the core as built
-------------------------------

The figures below come from one run of ``make plan`` on the core of the
previous revision (doublet placement, OTA1's and OTA2's mirrors at 8 um,
fourteen base units in OTA3's tail), before CC was added and C2 cut from 1.36
to 1.31 pF (design failures, item 24). It took about 25 minutes on three cores
of a shared machine, and was not run again on this revision.

The production readings keep one sign over all eight codes in the linear
model (0.08 to 0.13% of the step), so that model holds code 7 at every
process. The stage model's reading changes sign within the range, and it
chooses code 5 at tt, 4 at ss and 6 at ff. The settling at each corner is
given below, at nominal scaling and worst over the 27 combinations of GL, G1
and G2, with the combination (GL, G1, G2) that set the worst figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model
     - Code
     - Nominal
     - Worst
     - Worst at
   * - tt
     - linear
     - 7
     - 92.8 ns
     - 140.6 ns
     - 2, 0.5, 0.5
   * - tt
     - stage
     - 5
     - 86.2 ns
     - 171.2 ns
     - 2, 0.5, 0.5
   * - ss_cold
     - linear
     - 7
     - 91.5 ns
     - 147.3 ns
     - 2, 0.5, 0.5
   * - ss_cold
     - stage
     - 4
     - 50.0 ns
     - 172.0 ns
     - 2, 0.5, 0.5
   * - ss_hot
     - linear
     - 7
     - 156.4 ns
     - 209.1 ns
     - 2, 0.5, 0.5
   * - ss_hot
     - stage
     - 4
     - 172.6 ns
     - 245.5 ns
     - 2, 0.5, 0.5
   * - ff_cold
     - linear
     - 7
     - 52.3 ns
     - 97.8 ns
     - 2, 0.5, 0.5
   * - ff_cold
     - stage
     - 6
     - 54.7 ns
     - 115.0 ns
     - 2, 0.5, 0.5
   * - ff_hot
     - linear
     - 7
     - 124.6 ns
     - 156.7 ns
     - 2, 2, 0.5
   * - ff_hot
     - stage
     - 6
     - 127.9 ns
     - 195.2 ns
     - 2, 1, 0.5

Neither model holds 40 ns at any corner, and doubling GL sets the worst figure
at every corner, as the doublet placement must. At nominal scaling the low
zero and a closed-loop pole sit together at 3.0 to 7.0 MHz, and that pole's
tail sets the linear figures. The stage model's worst figures follow the
under-range conversion, and the model has no supply rails, so its output ran
to 2.04 V and -0.23 V in those conversions (a probe of the first circuit at
tt). Those figures belong to the model rather than to the transistors. The
linear model's figures at nominal scaling are also far from the trim bench's
on the same core, because its first-order stages carry no mirror poles and
large-signal limits. The run shows the placement's dependence on GL, not the
transistors' settling, which the trim bench gives.

3.3 The tail that the fast paths leave
--------------------------------------

The trim bench's step deck shows where the doublet placement's tail comes
from. At ss_hot with code 1 (schematic cells with the summing node's leakage
balanced, a run outside CI), x is within 0.1 mV of its final value by 60 ns,
v1 within 1.2 mV and the output within about 0.05% of the step, but v2 still
has 4.2 mV to move, and it moves through OTA2 into C2 for another 200 ns. Until it has moved, OTA3 holds
its old current, and the output's new current (GL times the step, and the
change of the loads' currents with the level) must come from GMO and from
GMF through OTA1. That takes a static error at x of GL dvout / (gmo + A1
gmf), so the output's error while v2 lags is

   e = GL / (beta (gmo + A1 gmf))

of the step, with A1 = gm1 / G1. The trim moves how fast v2 follows, which
cancels this part of the tail at the 27 C, 1.8 V point of each process, but
not its size, and GL, A1 and gmf all move with temperature. The blocks bench
at code 4 (schematic cells of the previous revision, held output of 0.9 V,
runs outside CI) gives the figures below. CC and the smaller C2 leave them
as they were: the blocks bench at tt on this revision's extracted core reads
GL 64.5 uS, gmf 2.88 mS and gmo 5.40 mS.

.. list-table::
   :header-rows: 1

   * - Corner
     - GL
     - A1
     - gmf
     - gmo
     - e
   * - tt
     - 64.5 uS
     - 160
     - 2.88 mS
     - 5.40 mS
     - 0.057%
   * - ss_cold
     - 57.5 uS
     - 166
     - 2.97 mS
     - 5.30 mS
     - 0.047%
   * - ss_hot
     - 59.2 uS
     - 140
     - 2.21 mS
     - 4.14 mS
     - 0.078%
   * - ff_cold
     - 73.7 uS
     - 169
     - 3.57 mS
     - 6.59 mS
     - 0.050%
   * - ff_hot
     - 79.7 uS
     - 130
     - 2.52 mS
     - 4.70 mS
     - 0.098%

with beta of 0.241 to 0.244 from the same runs. The error is above the 0.03% band at every corner, so
every corner waits for v2, and the hot corners, where it is largest, read
+0.05 to +0.08% at 60 ns whatever the code (design failures, items 13 and
23). For the tail to stay inside the band without the slow
path, (gmo + A1 gmf) / GL must grow about three times at the hot corners.
Within the 1.4 mA row that leaves the inner stages' gain and the output
conductance. A1 is set by OTA1's PMOS mirror, whose pole already lies near
the crossover (section 2). GL is set by the PMOS loads of GMO, GMF and OTA3 at
L = 0.5 um, which can't take cascodes within a 1.7 V supply at a 1.45 V
output, and at L = 0.75 um they halved the drift but cost the trim its range
and tt its 40 ns (design failures, item 13).
