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
