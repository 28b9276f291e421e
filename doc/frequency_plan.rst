.. ===========================================================================
.. frequency_plan.rst  the amplifier's derivation with the sized values
.. ===========================================================================

==============
Frequency plan
==============

1. Block figures
================

The derivation of the plan's amplifier section was redone with the sized
devices. The block figures come from the blocks bench at tt, code 4, with the
output held at 0.9 V (``signoff sim signoff/elacas.toml blocks --corner tt``).
The transconductances and conductances in this section were the devices'
operating-point values of the first circuit. The blocks bench now reads each
stage's short-circuit transconductance and output conductance from small-signal
transfers instead, because the extracted core has no device names to probe, and
the table has not been redone for the present sizes.
C1 and C2 are taken from each inner stage's gain at 10 MHz, so they hold the
Miller terms, and CL from the output's response at 100 MHz. Cx was not
measured and is estimated at 0.3 pF from the gate areas on x.

.. list-table::
   :header-rows: 1

   * - Quantity
     - OTA1
     - OTA2
     - Output node
   * - gm
     - 126.5 uS
     - 129.3 uS
     - gm3 639.9 uS, gmf 2868 uS, gmo 4952 uS
   * - G
     - 0.80 uS
     - 0.83 uS
     - GL 60.3 uS
   * - C
     - C1 0.44 pF
     - C2 2.59 pF
     - CL 1.84 pF

2. Derived quantities
=====================

The zeros are the roots of gmo (G1 + s C1)(G2 + s C2) + gmf gm1 (G2 + s C2) +
gm3 gm1 gm2, solved with the unequal stage loads. The feedback factor is
Cf / (Cs + Cf + Cx) = 0.278, and wu = beta gmo / CL. The crossover and phase
margin were found numerically from the first-order model of the plan, which has
no mirror or cascode poles. The last column gives the loop as measured by the
trim bench at code 3 in the same run as the results table.

.. list-table::
   :header-rows: 1

   * - Quantity
     - First-order model
     - Measured
   * - stage poles p1, p2
     - 0.29 MHz, 0.051 MHz
     -
   * - stage bandwidths w1, w2
     - 46 MHz, 7.9 MHz
     -
   * - output pole p3
     - 5.2 MHz
     -
   * - zeros zA, zB
     - 1.9 MHz, 25 MHz
     -
   * - wu
     - 119 MHz
     -
   * - crossover
     - 121 MHz
     - 76.4 MHz
   * - phase margin
     - 80 deg
     - 75.2 deg
   * - doublet tail k, and its part left at 40 ns
     - 0.22%, 0.13%
     -
   * - DC gain at 0.9 V
     - 109 dB
     - 103 dB at 0.9 V, code 0 (gain bench)
   * - 0.03% settling of the headline step
     -
     - 37.6 ns (trim bench)

3. Reading the numbers
======================

The first-order model does not describe the sized amplifier well. Its
crossover is 1.6 times the measured one, and its low zero sits at 0.37 of p3,
far from the cancellation that the plan asks for. The tail that the model
predicts from that zero (0.13% at 40 ns) is not seen in the large-signal step,
which settles in 37.6 ns. The model omits the PMOS mirror poles of GMO and GMF,
the frequency dependence of the Miller terms in C1 and C2, and the cascode
nodes, and these move both the crossover and the zeros. The trim was therefore
placed from the large-signal step rather than from this table, as the plan's
trim procedure does. The timed real-number model of the datasheet (section 6)
keeps the same three-pole, two-zero structure, but takes each stage at the
step's final level of 1.3 V with its neighbouring nodes held, fits CL at the
crossover, and adds the output conductance over the range and each
transconductor's large-signal limit. Its agreement with the transistors is a
row of its own.

4. Plan run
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

4.1 Figures and models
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

4.2 Result on the present core
------------------------------

The figures below come from one run of ``make plan`` on the present core, the
first circuit with the withdrawn placement, before the amplifier is re-sized.
They show what the run reports, not the revised plan, and the run is to be
repeated on the re-sized core. The run took about 25 minutes on three cores
of a shared machine. ``python3 scripts/plan.py --no-extract`` runs both
models again on the simulations already in build/plan.

Where the readings keep one sign over all eight codes, the procedure picks
the end of the range. The linear model's reading falls from 0.11 to 0.14% at
code 0 to about 0.09% at code 7 without changing sign, so it holds code 7 at
every process. The stage model's reading changes sign at tt (code 6) and ss
(code 5), and at ff it stays positive and reaches 0.001% at code 7.

The linear model's settling at each corner is given below, with the scale
combination (GL, G1, G2) that set the worst figure and the peak overshoot at
nominal scaling.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Nominal
     - Worst
     - Worst at
     - Peak
   * - tt
     - 7
     - 98.7 ns
     - 146.9 ns
     - 2, 0.5, 0.5
     - 10.7%
   * - ss_cold
     - 7
     - 99.5 ns
     - 155.7 ns
     - 2, 0.5, 0.5
     - 12.3%
   * - ss_hot
     - 7
     - 163.1 ns
     - 217.4 ns
     - 2, 0.5, 0.5
     - 10.3%
   * - ff_cold
     - 7
     - 59.3 ns
     - 102.7 ns
     - 2, 0.5, 0.5
     - 10.7%
   * - ff_hot
     - 7
     - 130.0 ns
     - 163.1 ns
     - 2, 2, 0.5
     - 8.1%

The stage model's settling is given below, at nominal scaling after each kind
of out-of-range conversion and worst over the combinations and both kinds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - After over-range
     - After under-range
     - Worst
     - Worst at
     - Peak
   * - tt
     - 6
     - 33.5 ns
     - 85.9 ns
     - 169.9 ns
     - 2, 0.5, 0.5
     - 15.0%
   * - ss_cold
     - 5
     - 50.3 ns
     - 35.6 ns
     - 172.4 ns
     - 2, 0.5, 0.5
     - 17.2%
   * - ss_hot
     - 5
     - 78.0 ns
     - 170.8 ns
     - 243.2 ns
     - 2, 0.5, 0.5
     - 15.0%
   * - ff_cold
     - 7
     - 54.2 ns
     - 41.5 ns
     - 114.0 ns
     - 2, 0.5, 0.5
     - 14.7%
   * - ff_hot
     - 7
     - 80.5 ns
     - 127.2 ns
     - 192.5 ns
     - 2, 1, 0.5
     - 13.0%

The zeros and closed-loop poles at nominal scaling are given below as s/2pi in
MHz. The stage model's are those of its own parameters, linearised at 1.3 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model
     - Zeros
     - Closed-loop poles
   * - tt
     - linear
     - -4.585, -23.61
     - -4.609, -32.56, -76.65
   * - tt
     - stage
     - -4.356, -23.85
     - -4.368, -42 +- j14.07
   * - ss_cold
     - linear
     - -4.011, -25.58
     - -4.026, -48.03, -51.43
   * - ss_cold
     - stage
     - -3.527, -26.06
     - -3.533, -36.82 +- j22.91
   * - ss_hot
     - linear
     - -3.28, -19.02
     - -3.31, -27.03, -53.25
   * - ss_hot
     - stage
     - -2.96, -19.34
     - -2.978, -30.63 +- j13.81
   * - ff_cold
     - linear
     - -6.62, -27.83
     - -6.644, -37.25, -102.1
   * - ff_cold
     - stage
     - -6.62, -27.83
     - -6.619, -53.9 +- j9.183
   * - ff_hot
     - linear
     - -4.99, -20.57
     - -5.084, -25.05, -77.5
   * - ff_hot
     - stage
     - -4.99, -20.57
     - -5.062, -32.34, -47.5

No corner settles within 40 ns in either model, as expected of the withdrawn
placement. The low zero and a closed-loop pole form a doublet at 3 to 6.6 MHz,
and its tail sets the linear model's figures. GL doubled with G2 halved is in
the worst combination at every corner, with G1 halved as well except at
ff_hot. In the stage model the conversion before the headline step moves the settling
by up to 93 ns at nominal scaling (ss_hot). Note that the model has no supply
rails. In a separate Icarus probe at tt, code 6 and nominal scaling (not
part of ``make plan``) its output reached 2.04 V in the over-range conversion and -0.23 V in the
under-range one, which the transistors cannot reach, so the figures after an
out-of-range conversion are the model's own and not a prediction of the
transistors.
