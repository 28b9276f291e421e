.. ===========================================================================
.. datasheet.rst  elacas residue stage datasheet
.. ===========================================================================

=====================================================
elacas: trimmed gain-of-two residue stage for SKY130
=====================================================

1. Description
==============

elacas is the first residue stage of a 10-bit pipeline converter, built in
SKY130 with nfet_01v8, pfet_01v8 and cap_mim_m3_1. In phase 1 it samples its
input on Cs (1 pF) while the amplifier is reset in unity gain. In phase 2 it
switches Cs to the reference that the 1.5-bit decision selects, closes the
loop through Cf (0.5 pF), and drives the residue VCMX + 2 (VIN - VREF) onto the
next stage's 1 pF sampling capacitor. The headline figure is a 0.5 V output
step settled to 0.03% within 40 ns at 10 MS/s.

The amplifier is a cascade of three five-transistor OTAs with no Miller
capacitor. GMF, driven by the first stage's output v1, and GMO, driven by the
amplifier's input x, feed the output node directly and place two left-half-plane
zeros on the two non-dominant poles. A 3-bit binary trim of OTA3's tail keeps
the low zero on the output pole as process moves them. The code is a static
pin, chosen once in production from a measured step (section 5).

v2 holds OTA3's share of the output current, so each residue leaves it about
81 mV lower for every volt above VCMX, and the unity-gain reset brings it back
only through OTA2. A 0.1 pF capacitor, CC, follows vout while S_fb is open and
is laid onto v2 as S_fb closes. Its charge moves v2 at once to about the level
that the reset holds, so that one residue does not carry into the next.

The stage is built as shown below. Every switch is driven by the synthesised
control logic, and elacas_bias feeds every tail from IREF.

::

                 S_in (phi1)      Cs 1 pF           Cf 0.5 pF
       vin  ────────/ ─────┬────||────┬───────────||───────────┬── vout ──/ phi2 ── 1 pF next stage
       vref ────────/ ─────┘          │ x                      │
                 S_r (phi2)           ├── OTA1 ─ v1 ─ OTA2 ─ v2 ─ OTA3 ──┤
                                      │            └──── GMF ──────────┤
                                      └──────────────── GMO ───────────┘
       S_fb (phi1e) connects vout to x.  trim[2:0] sets OTA3's tail.

The cells are listed below. elacas_core is drawn and extracted, and the others
are simulated from their schematics with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - elacas_core
     - OTA1, OTA2, OTA3 with its trim mirrors, GMF and GMO (drawn)
   * - elacas_bias
     - mirror network from IREF, poly-resistor level shifts for VB, VB3 and
       VBC, standing current into the output
   * - elacas_switch
     - transmission gate with a bootstrapped NMOS gate
   * - elacas_tg
     - plain transmission gate, for VREFN
   * - elacas_ctrl
     - switch enables, decision register and trim buffers (SystemVerilog,
       synthesised to sky130_fd_sc_hd)
   * - elacas_amp, elacas
     - the amplifier with its bias, loads and the carry capacitor CC, and the
       whole stage with the dummy on x that takes back S_fb's charge and the
       off PMOS on x that returns what the junctions on x leak at 125 C

2. Ports
========

The ports of the top cell are listed below. Clocks, decision, reset and trim
are 1.8 V logic levels.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
   * - vin
     - input
     - sampled input, 0.5 to 1.3 V
   * - vout
     - output
     - residue, into the next stage's sampling switch and 1 pF
   * - vcmx, vrefp, vrefm, vrefn
     - input
     - 0.80, 1.05, 0.85 and 0.65 V
   * - iref
     - input
     - 10 uA bias reference, sunk by the stage
   * - phi1, phi1e, phi2
     - input
     - non-overlapping clocks; phi1e falls 1 ns before phi1
   * - dac_p, dac_n
     - input
     - decision, taken on the falling edge of phi1; both high selects vrefm
   * - trim2, trim1, trim0
     - input
     - static trim code
   * - rst_n
     - input
     - clears the decision register to the mid reference

3. Operating conditions
=======================

The stage is specified over the conditions below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - supply vdd
     - 1.7
     - 1.8
     - 1.9
     - V
   * - temperature
     - -40
     - 27
     - 125
     - C
   * - sample rate
     -
     - 10
     -
     - MS/s
   * - input and residue range
     - 0.5
     -
     - 1.3
     - V
   * - IREF
     - 9
     - 10
     - 11
     - uA
   * - next-stage load, through its switch
     -
     - 1
     -
     - pF

In each 100 ns period phi1 is high from 0 to 47.5 ns, phi1e from 0 to 46.5 ns
and phi2 from 50 to 97.5 ns, with 0.2 ns edges. The references are held by 50
pF behind 10 ohm, as the testbenches apply them. The trim bench's sequence of
residues spread over the range drives the clocks from kit buffers instead, and
puts the 10 ohm between each reference's 50 pF and its pin.

The figures of section 4 are taken at the five corners below. The passives
follow the transistors, and IREF moves with them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
     - IREF scale
   * - tt
     - tt
     - 1.8
     - 27
     - typical
     - 1.0
   * - ss_cold
     - ss
     - 1.7
     - -40
     - high
     - 0.9
   * - ss_hot
     - ss
     - 1.7
     - 125
     - high
     - 0.9
   * - ff_cold
     - ff
     - 1.9
     - -40
     - low
     - 1.1
   * - ff_hot
     - ff
     - 1.7
     - 125
     - low
     - 1.1

4. Electrical characteristics
=============================

4.1 Rows of the specification
-----------------------------

Every row of the specification and the project's own rows are listed below.
The tt figure and the worst figure over the five corners (or over 30 mismatch
samples) come from a sign-off run in which elacas_core is the extracted,
merged layout and the bias network, switches and logic are schematics. signoff
words the status of such a mixed run as "on the schematic". The last two
columns give the worst figure of a second run with the schematic core. The
trim code of each corner is the one that the production procedure picks at
27 C and 1.8 V with that corner's process (section 5).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - Worst
     - Where
     - Status
     - Schematic worst
     - Where
   * - dc_gain
     - at least 84
     - dB
     - 105
     - 96.361
     - ff_hot
     - met on the schematic
     - 96.383
     - ff_hot
   * - phase_margin
     - at least 55
     - deg
     - 73.1
     - 71.391
     - ss_cold
     - met on the schematic
     - 69.292
     - ss_cold
   * - settling
     - at most 40
     - ns
     - 50.38
     - 105.25
     - ss_hot
     - missed on the schematic
     - 104.68
     - ss_hot
   * - gain_error
     - at most 0.05
     - %
     - 0.07258
     - 0.28182
     - ff_hot
     - missed on the schematic
     - 0.25355
     - ff_hot
   * - offset_sigma
     - at most 5
     - mV
     - 1.91
     - 1.9102
     - tt, sigma of 30 samples
     - met on the schematic
     - 2.2674
     - tt, sigma of 30 samples
   * - supply_current
     - at most 1.4
     - mA
     - 1.392
     - 1.3918
     - tt
     - met on the schematic
     - 1.3919
     - tt
   * - model_agreement
     - at most 15
     - %
     - 3.946
     - 13.28
     - ss_cold
     - met on the schematic
     - 12.117
     - ff_hot
   * - function_typical
     - at most 0.1
     - %
     - 0.06822
     - 0.068223
     - tt
     - met on the schematic
     - 0.048895
     - tt
   * - function
     - at most 0.1
     - %
     - 0.5052
     - 2.0392
     - ff_hot
     - missed on the schematic
     - 1.7837
     - ff_hot
   * - reset_phase_margin
     - at least 45
     - deg
     - 74.05
     - 70.857
     - ff_hot
     - met on the schematic
     - 71.691
     - ff_hot
   * - powerup
     - at most 0.1
     - %
     - 0.457
     - 2.0181
     - ff_hot
     - missed on the schematic
     - 1.7688
     - ff_hot
   * - logic_bench
     - at most 0
     -
     - 0
     - 0
     - tt
     - met
     - 0
     - tt
   * - flow_violations
     - at most 0
     -
     - 0
     - 0
     - tt
     - met
     - 0
     - tt
   * - flow_setup_slack
     - at least 0
     - ns
     - 0.2596
     - 0.2596
     - tt
     - met
     - 0.2596
     - tt
   * - flow_hold_slack
     - at least 0
     - ns
     - 0.1985
     - 0.1985
     - tt
     - met
     - 0.1985
     - tt
   * - settling_stretch
     - at most 30
     - ns
     - 50.38
     - 105.25
     - ss_hot
     - missed on the schematic (stretch)
     - 104.68
     - ss_hot
   * - noise_stretch
     - at most 150
     - uV
     - 762.7
     - 815.72
     - ff_cold temp=125
     - missed on the schematic (stretch)
     - 829.87
     - ff_cold temp=125
   * - switch_ron
     - at most 200
     - ohm
     - 48.72
     - 71.807
     - ss_hot
     - met on the schematic
     - 71.807
     - ss_hot
   * - switch_ron_tg
     - at most 200
     - ohm
     - 71.65
     - 131.86
     - ss_hot
     - met on the schematic
     - 131.86
     - ss_hot
   * - switch_ron_fb
     - at most 100
     - ohm
     - 48.53
     - 71.807
     - ss_hot
     - met on the schematic
     - 71.807
     - ss_hot
   * - headroom
     - at least 0
     - V
     - 0.0337
     - 0.013283
     - ss_cold
     - met on the schematic
     - 0.013283
     - ss_cold
   * - trim_code
     - at least 1, at most 6
     -
     - 4
     - 4
     - tt
     - met on the schematic
     - 4
     - tt
   * - dc_gain_mismatch
     - at least 84
     - dB
     -
     - 102.48
     - tt sample 13
     - met on the schematic
     - 100.66
     - tt sample 4
   * - dc_gain_mismatch_ss_cold
     - at least 84
     - dB
     -
     - 99.662
     - ss_cold sample 24
     - met on the schematic
     - 99.776
     - ss_cold sample 25
   * - dc_gain_top
     - at least 84
     - dB
     - 104.1
     - 95.854
     - ff_hot
     - met on the schematic
     - 95.864
     - ff_hot
   * - function_alternating
     - at most 0.1
     - %
     - 0.07254
     - 0.072539
     - tt
     - met on the schematic
     - 0.05882
     - tt
   * - function_spread
     - at most 0.1
     - %
     - 0.09472
     - 0.09472
     - tt
     - met on the schematic
     - 0.076322
     - tt
   * - output_offset
     - at least -25, at most 25
     - mV
     - -0.681
     - -11.134
     - ff_hot
     - met on the schematic
     - -10.998
     - ff_hot
   * - ctrl_levels
     - at most 0
     -
     - 0
     - 0
     - tt
     - met on the schematic
     - 0
     - tt

The figures are from ``signoff run signoff/elacas.toml`` on this revision with the extracted core. The schematic columns are from the same configuration with the layout keys of elacas_core removed, run with ``--only spec`` on the same cells (2026-12-26). In that run model_agreement sets the model against the schematic transistors.

The function, function_typical and powerup rows judge each residue after the
mean error of their conversions has been removed, because the later stages and
the digital correction of the pipeline remove a common offset. That mean is the
output offset, and the own row output_offset holds it between -25 and +25 mV, a
quarter of the sub-converter's 0.1 V redundancy. The offset comes from the
charge that S_fb leaves on x as it opens. An NMOS dummy on x of S_fb's width,
turned on by the same edge, takes most of it back. The residue bench reads -0.7
mV at tt and from -11.1 mV (ff_hot) to +4.8 mV (ss_cold) over the five corners
in the sign-off run above, against +31.7 to +61.0 mV on the cells of an
earlier revision with the dummy removed.

The function_alternating row holds residues that alternate between 1.30 and
0.50 V, as a full-scale input near Nyquist gives, at every code that the
production procedure picks at tt. Without CC each residue carried 0.8 to 1.5
mV for every volt of the one before, and that sequence read 0.107% at tt on
the previous revision (design failures, item 24).

The function_spread row holds twelve residues spread from 0.5 to 1.3 V in a
scrambled order, after four warm-up conversions, at every code that the
production procedure picks at tt. Its run drives the clocks from kit buffers
(buf_2) and the next stage's switch from buf_8 and inv_4, holds the references
behind 10 ohm from their 50 pF, feeds VIN through 50 ohm and reads each residue
0.1 ns before the next stage's switch starts to open. It reads 0.063, 0.079
and 0.095% at codes 3, 4 and 5 in the run above, 0.005% under the limit at
code 5. Most of that error, and most of the gain error at tt, comes from the
reset: as phase 1 starts, the next input's step onto Cs and the last residue
reach x, and the slow path has not settled them when S_fb opens. In bounds
with ideal elements, a phase 1 of 247.5 ns read 0.030 and 0.052% at codes 3
and 5, and a switch that ties x to VCMX for the first 5 ns of phase 1 read
0.027 and 0.048%. Built on transistors, that switch worsened model_agreement
by over a tenth and was left out (design failures, item 25).

4.2 Curves
----------

The headline step of every corner is plotted below with the production code
that the corner holds (the settling row also judges the neighbouring codes that
the noisy procedure picks). tt settles within 40 ns at that code (39.2 ns).
ss_hot and ff_hot keep a positive tail, +0.09% of the step at 60 ns, which
decays as v2 follows through OTA2 (frequency plan, section 3.3), and ss_cold
and ff_cold a negative one, -0.022% and -0.037% at 60 ns, which holds them to
45.7 and 66.6 ns.

.. image:: step_corners.png

The loop gain of phase 2 at tt and at the two corners with the least phase
margin is plotted below, from the two-injection runs of the trim bench at the
amplifier's input. Below about 100 kHz the plotted gain levels off at 58 to 63
dB, far under the amplifier's DC gain times the feedback factor. The break
lies at the amplifier's input, and GMO's input capacitance, which sees vout
through the cascode's finite isolation (design failures, item 16), stays on
the amplifier's side of it, so it closes a loop that the injection does not
open. The same coupling sets most of the static gain error. This reading has
not been checked by a second method. The crossover and the phase margin lie
far above the plateau.

.. image:: loop_gain.png

The open-loop DC gain at code 0 over the output range is plotted below for
every corner, with nominal devices.

.. image:: dc_gain.png

All three plots are drawn by scripts/plot_datasheet.py from
``signoff sim signoff/elacas.toml trim --corner CORNER`` and
``signoff sim signoff/elacas.toml gain --corner CORNER`` on the extracted core
(``make plots``, on the cells of this revision), and each names its runs.

4.3 Control logic
-----------------

The logic bench runs the RTL and the synthesised netlist in Icarus. It holds
three testbenches: the switch enables against every clock state and decision,
the reset test (any unknown output is a failure), and the control logic
driving the stage model of section 6 through conversions with every decision,
the illegal one (both bits high) included, and with clocks that overlap from
outside at either end of phase 2. Every residue must lie within 0.8 mV of
VCMX + 2 (VIN - VREF) and every enable within its window.

The logic is taken through the stock OpenROAD flow for sky130hd from the
netlist that the benches simulate (scripts/flow.py). The results are given
below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
     - Limit
   * - routing and antenna violations
     - 0
     -
     - 0
   * - setup slack (ns)
     - 0.2596
     - 1.8693
     - 0 or more
   * - hold slack (ns)
     - 0.5857
     - 0.1985
     - 0 or more

The slow corner is the kit's ss view at 100 C and 1.6 V and the fast one its
ff view at -40 C and 1.95 V, both with a 5% derate. The kit has no Liberty
view of sky130_fd_sc_hd hotter than 100 C, so the flow times the logic at 100
C at most, while the stage runs to 125 C. Static timing from 100 to 125 C is
not checked. The ctrl bench runs the same netlist on transistors at every
corner of the stage, 125 C included, and holds the enables' levels and windows
there (ctrl_levels). The tightest path is phi2 to a reference enable, which
must settle within the 2.5 ns gap after phi2 rises.

5. Trim procedure
=================

The code is chosen once for each part, at 27 C and 1.8 V, and held over
temperature and supply. The steps are these:

1. Apply one conversion, so that the boost capacitors of the switches charge.
2. At each code from 0 to 7, apply the headline conversion (VIN = 1.3 V with
   dac_p, the next stage's capacitor held at VREFM in phase 1) with phase 2
   held for 300 ns.
3. Read the next stage's capacitor 60 ns after phi2 rises and again at the
   end of phase 2. The difference, in % of the 0.5 V step, is the code's
   residual overshoot. At 60 ns the main response has rung down, so the
   reading holds the slow tail that the trim cancels.
4. Average each reading over 10,000 conversions.
5. Choose the code with the smallest magnitude of residual overshoot, and the
   lower code on a tie.

Each process gets the code below. The residuals of neighbouring codes differ
by 0.010 to 0.015% of the step (49 to 74 uV), while one conversion carries 1.54
mV rms of noise at the output (the noise bench's estimate, an upper bound at 27
C). Averaged over 10,000 conversions a reading carries about 15 uV, so the
readings of the chosen code and its neighbours lie 3.2 to 4.2 times their noise
apart. 1000 seeded trials of the procedure with that noise pick the noiseless
code in the share of cases given in the fourth and fifth columns. At ss codes
4 and 5 read +0.0046% and -0.0052%, nearly equal in magnitude, and the trials
split between them. The trim bench judges the settling row at every code that
those trials pick.

.. list-table::
   :header-rows: 1

   * - Process
     - Code
     - Residual at the code (% of step)
     - Noiseless code picked, 10,000 averaged (%)
     - Same, one conversion (%)
     - Codes picked by the noisy trials
   * - tt
     - 4
     - +0.0017
     - 85.9
     - 12.1
     - 3 to 5
   * - ss
     - 4
     - +0.0046
     - 53.5
     - 12.0
     - 3 to 6
   * - ff
     - 4
     - -0.0050
     - 76.1
     - 12.0
     - 3 to 5

The production test takes 8 codes times 10,000 conversions of 400 ns, that is
32 ms of conversions for each part. The figures come from the trim bench in the
sign-off run of section 4.1.

6. Timed real-number model
==========================

model/elacas_model.sv is a timed SystemVerilog real-number model of the
stage. It holds the charges on the summing node x, on the output and on Cs's
bottom plate, with ideal switches driven by the control logic's enables, so
that an open switch holds its charge exactly. Every 10 ps it advances the
amplifier's three nodes by forward Euler:

::

   C1 dv1/dt = f1(gm1 (x - VCMX)) - G1 v1
   C2 dv2/dt = f2(gm2 v1) - G2 v2
   dQout/dt  = -fO(gmo (x - VCMX)) - fF(gmf v1) - f3(gm3 v2) - iL(vout)

and then sets x and vout from the charges, Cs, Cf, Cx and CL. Linearised with
fk(u) = u and iL = GL vout, the open loop is

::

   vout / x = -[gm3 gm1 gm2 + gmf gm1 (G2 + s C2) + gmo (G1 + s C1)(G2 + s C2)]
              / [(G1 + s C1)(G2 + s C2)(GL + s CL)]

with three poles and two zeros, and the loop closes through the feedback
factor Cf / (Cs + Cf + Cx). Two large-signal limits are added, because the
transistors' step depends on them. Each transconductor's current is bent onto
the short-circuit limits of its large-signal sweep by a tanh, since a pair
steers its whole tail at a large input, and iL(vout) is the integral of the
output conductance measured at five levels, since the output conductance grows
near the ends of the range. OTA3's tail scales with the trim code as
(7 + code) / (7 + extraction code) and its gm as the square root of that. CC
moves its charge from vout to v2 as S_fb closes, which sets v2 to
(C2 v2 + CC vout) / (C2 + CC) with v2 counted from 0 V, and back onto vout as
S_fb opens. The next stage's capacitor CN sits on vout while a reference
switch is closed, which with the benches' clocks is phi2's high time, and is
held at 0.85 V otherwise, as in the stage benches. It brings its charge at
0.85 V as it joins vout and takes its charge at vout as it leaves, so that in
phase 1 vout carries CL less CC and CN.

The model bench (scripts/model.py) finds the production code by the procedure
of section 5, simulates the corner's headline step at that code, and takes
the parameters from the blocks bench (each stage at a 1.3 V output, the step's
final level) and the gain bench at the same corner and code, with the
extracted core. The transconductances are those at 10 MHz, in the main
response's band: OTA2 and GMF share the reference vb, which follows v1 above a
few MHz, so their transconductances at 10 MHz lie about a tenth below their
1 kHz values. Each inner stage's conductance is scaled with its gm, so that
its gain at 1 kHz stays the bench's. CN is measured on a unit of its own. The
bench then runs the same conversion on the model in Icarus, and compares the
two 0.03% settling times. The parameters of each corner, from the model bench
of the sign-off run named in section 4.1, are given below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - trim code
     - 4
     - 4
     - 4
     - 4
     - 4
   * - gm1 at 10 MHz (uS)
     - 126.3
     - 128.7
     - 99.46
     - 154.5
     - 114.8
   * - G1, for the stage's 1 kHz gain (uS)
     - 0.7914
     - 0.7749
     - 0.7117
     - 0.9156
     - 0.8805
   * - C1 (pF)
     - 0.3798
     - 0.3875
     - 0.3784
     - 0.3851
     - 0.3848
   * - gm2 at 10 MHz (uS)
     - 115.7
     - 120.7
     - 90.92
     - 142.3
     - 103.6
   * - G2, for the stage's 1 kHz gain (uS)
     - 0.7423
     - 0.7471
     - 0.6659
     - 0.8622
     - 0.8013
   * - C2 (pF)
     - 1.384
     - 1.548
     - 1.544
     - 1.233
     - 1.23
   * - gm3 at 10 MHz (uS)
     - 701.4
     - 689.6
     - 558.7
     - 873.1
     - 641.3
   * - gmf at 10 MHz (uS)
     - 2569
     - 2639
     - 1980
     - 3174
     - 2244
   * - gmo at 10 MHz (uS)
     - 5367
     - 5275
     - 4106
     - 6561
     - 4659
   * - GL at 0.5 V (uS)
     - 75.88
     - 55.83
     - 86.49
     - 81.92
     - 124.2
   * - GL at 0.9 V (uS)
     - 63.96
     - 54.03
     - 59.49
     - 72.79
     - 79.66
   * - GL at 1.3 V (uS)
     - 82.89
     - 78.79
     - 88.87
     - 87.41
     - 118.4
   * - Cs (pF)
     - 0.9998
     - 1.128
     - 1.128
     - 0.8792
     - 0.8792
   * - Cf (pF)
     - 0.4997
     - 0.5638
     - 0.5639
     - 0.4394
     - 0.4398
   * - Cx (pF)
     - 0.5951
     - 0.6162
     - 0.5878
     - 0.6152
     - 0.6144
   * - CL (pF)
     - 2.253
     - 2.56
     - 2.484
     - 2.03
     - 2.029
   * - CC (pF)
     - 0.0994
     - 0.1138
     - 0.1138
     - 0.0861
     - 0.0861
   * - CN (pF)
     - 0.9999
     - 1.124
     - 1.124
     - 0.8824
     - 0.8824
   * - v2 at 1.3 V (V)
     - 0.9198
     - 0.9157
     - 0.9158
     - 0.9232
     - 0.8828
   * - feedback factor
     - 0.2386
     - 0.2442
     - 0.2473
     - 0.2272
     - 0.2275
   * - OTA3 limit, high (uA)
     - 111.9
     - 74.56
     - 101.5
     - 122.6
     - 116.7
   * - OTA3 limit, low (uA)
     - -139.2
     - -141.8
     - -121.4
     - -153.1
     - -146.8
   * - GMO limit, high (uA)
     - 599.8
     - 449.4
     - 564.8
     - 619.5
     - 701.8
   * - GMO limit, low (uA)
     - -654
     - -566.6
     - -546.8
     - -726.1
     - -605.2

The agreement at each corner is given below. From 60 ns on the model's tail
lies within 0.01% of the step of the transistors' at every corner but ss_hot
(-0.023% against -0.022% at 60 ns at ss_cold, -0.030% against -0.037% at
ff_cold, +0.084% against +0.090% at ff_hot, and +0.050% against +0.092% at
ss_hot). Its main response rings less: at tt, ss_cold, ss_hot and ff_cold the
transistors undershoot by 0.2 to 0.9% of the step at 26 to 42 ns and the
model by at most 0.09%, so at tt the transistors enter the 0.03% band from
below at 39.2 ns and the model from above at 37.6 ns, and the model's peak is
0.9 to 2.0% of the step lower. In the blocks bench OTA1's transconductance lags by 17 degrees at
31.6 MHz and 42 degrees at 79 MHz at tt, a mirror pole that the model's three
poles leave out. The row is met at every corner, with the least margin at
ss_cold (13.3%) and ff_hot (12.4%) (design failures, items 19 and 26).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Transistors, 0.03% settling (ns)
     - Model (ns)
     - Difference (%)
     - Transistors' peak (%)
     - Model's peak (%)
   * - tt
     - 4
     - 39.2
     - 37.6
     - 3.9
     - 16.0
     - 14.0
   * - ss_cold
     - 4
     - 45.7
     - 51.8
     - 13.3
     - 18.1
     - 16.1
   * - ss_hot
     - 4
     - 96.6
     - 89.1
     - 7.8
     - 16.0
     - 14.0
   * - ff_cold
     - 4
     - 66.6
     - 60.1
     - 9.8
     - 15.5
     - 13.8
   * - ff_hot
     - 4
     - 81.4
     - 91.5
     - 12.4
     - 12.7
     - 11.8

A slow ramp of 1000 conversions over the input range, 0.5 to 1.3 V, runs on
the model at each corner (``make ramp``), with the decisions of an ideal 1.5-bit
sub-converter (thresholds at 0.75 and 0.95 V). Each residue is mapped back
through its decision, a straight line is fitted over the whole ramp, and the
largest deviation is referred to the input in LSB of a 10-bit converter over
0.8 V (781 uV). The results below are from ``make ramp`` on an earlier
revision, before OTA1's and OTA2's mirrors were drawn at 8 um, OTA3 got fourteen
base units, S_fb its dummy, x its leakage balance and v2 its carry capacitor
CC. The ramp was not run again on these revisions.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Conversions
     - Largest deviation (LSB)
     - Gain error (%)
     - Settling difference from the transistors (%)
   * - tt
     - 4
     - 1000
     - 0.126
     - 0.0207
     - 5.7
   * - ss_cold
     - 2
     - 1000
     - 0.130
     - 0.0229
     - 23.6
   * - ss_hot
     - 2
     - 1000
     - 0.328
     - 0.0557
     - 20.3
   * - ff_cold
     - 5
     - 1000
     - 0.041
     - -0.0026
     - 40.8
   * - ff_hot
     - 5
     - 1000
     - 0.307
     - 0.0515
     - 11.9

The model's gain error does not hold the transistors' feedthrough of design
failures, item 16, so it reads lower than the gain_error row at the hot
corners.

A planted circuit fault, OTA2's load mirror drawn at the kit's minimum length,
moves the model as it moves the transistors. In a run of the model bench at tt
on a patched copy of this revision (``signoff sim``, extracted core), the
blocks bench's g2 rose from 0.82 to 19.0 uS, the production code fell from 4
to 0, and the model's settling time rose from 37.6 to 59.2 ns, against 39.2 to
42.5 ns on the transistors. The fault is
caught by the dc_gain row (70.5 dB at ff_hot). The residue transfer and its deviation from the line are plotted
below.

.. image:: model_ramp_transfer.png

.. image:: model_ramp_linearity.png

7. Noise
========

ngspice has no periodic noise analysis, so the noise is an estimate from
.noise of the two static phases, 1 kHz to 100 GHz, plus kT/C. The reset stores
the amplifier's noise on the summing node at the end of phase 1, and phase 2
amplifies it again. Each noise generator of the amplifier is therefore counted
as the difference of two correlated samples taken 51 ns apart, the phase-2
sample with the noise gain a and the stored one with a - 1/G (G = 2), with a
cross term that varies as cos(2 pi f 51 ns). Offset and slow noise reach the
input with the weight 1/G, while white noise keeps the power of both samples.
The switches, references and next-stage load count once in each phase.
scripts/noise_estimate.py sums the per-device spectra that the noise bench
writes. The estimate at 125 C, from the noise bench of the sign-off run named
in section 4.1 with the extracted core, is given below, input-referred.

.. list-table::
   :header-rows: 1

   * - Corner at 125 C
     - Amplifier (uV)
     - kT/C (uV)
     - Switches, references, load (uV)
     - Total (uV)
   * - tt
     - 757
     - 83
     - 39
     - 763
   * - ss_cold
     - 698
     - 78
     - 44
     - 703
   * - ss_hot
     - 698
     - 78
     - 44
     - 703
   * - ff_cold
     - 810
     - 88
     - 38
     - 816
   * - ff_hot
     - 799
     - 88
     - 41
     - 805

OTA1's thermal noise over the loop's wide band dominates. The stretch row
(150 uV) is missed.

The share of each block in the input-referred noise power at tt and 125 C is
given below, from the noise bench of the same sign-off run (762.7 uV in all).
scripts/noise_estimate.py places every device in its block by the nets on its
terminals, which the extraction keeps while it renumbers the devices, and
reports a device that fits no block as unknown. The bench prints each share as
noise_share_BLOCK_pct and lists the five largest devices in its log.

.. list-table::
   :header-rows: 1

   * - Block
     - Share of noise power (%)
   * - OTA1
     - 79.17
   * - GMO
     - 8.65
   * - GMF
     - 4.58
   * - Bias
     - 3.04
   * - OTA2
     - 1.70
   * - OTA3 and trim
     - 1.41
   * - kT/C
     - 1.18
   * - Switches, next stage's and CC's included
     - 0.24
   * - Bench resistors (references, input, clocks)
     - 0.0337
   * - Control logic
     - 0.0053
   * - Unknown
     - 0

Four of the five largest devices are OTA1's. Its input pair gives 59.0%
(32.6% from the device on x, 26.4% from the one on VCMX) and its PMOS mirror
18.8%. The fifth is GMO's input device on VCMX (2.9%). OTA1's gm and load are
therefore the lever on the noise.

8. Error budget
===============

The specification holds the output error within 0.1% of full scale (0.8 V),
shared as in the first column below. Each share was measured as the last
column states, for the largest residue, 0.5 V from VCMX, from the benches of
the sign-off run named in section 4.1 with the extracted core.

.. list-table::
   :header-rows: 1

   * - Share
     - Budget (% of FS)
     - tt (% of FS)
     - Worst (% of FS)
     - Measured as
   * - loop gain, from the least DC gain
     - 0.02
     - 0.0015
     - 0.0042 at ff_hot
     - 0.5 V / (0.8 V x beta x A), beta = Cf / (Cs + Cf + Cx) from the model bench
   * - static gain error, measured
     - (loop gain share)
     - 0.0454
     - 0.1761 at ff_hot
     - gain_error row x 0.5 V / 0.8 V; holds the loop gain, the feedthrough, the signal-dependent charge injection and the reset's incomplete settling
   * - incomplete settling
     - 0.03
     - 0.0115
     - 0.0950 at ff_hot
     - step error, at the production code, 47.5 ns after phi2 rises, when the next stage samples, against the end of a 300 ns phase 2
   * - capacitor mismatch
     - 0.03
     - 0.0307
     - tt only
     - one sigma of the gain error over 30 mismatch samples (offset bench) x 0.5 V / 0.8 V
   * - kT/C, with charge injection in the static gain error
     - 0.02
     - 0.0207
     - 0.0221 at ff_cold
     - two times the kT/C part of the noise estimate at 125 C, one sigma
   * - sum of the measured shares, without the amplifier's noise
     - 0.1
     - 0.1083
     - 0.3240 at ff_hot
     - static gain error, settling, mismatch and kT/C added at each corner
   * - amplifier noise, not in the budget
     -
     - 0.1893
     - 0.2025 at ff_cold
     - two times the amplifier part of the noise estimate at 125 C, one sigma

The loop gain stays within its share, kT/C uses all of its share and the
capacitor mismatch a little more (0.0307%). The static gain error exceeds the
loop gain's share at every corner, and the incomplete settling exceeds its
share at ff_cold and ff_hot, where the slow tail is still 0.03 and 0.1% of
full scale when the next stage samples. The gain error that the gainerr bench
reads depends on the residue before its conversions (design failures, item
24), and both it and the mismatch share, which the offset bench measures with
the same conversions, carry that dependence. At tt most of the static gain
error is the reset's, which leaves x off by an amount that follows the next
input when S_fb opens: with phase 1 lengthened to 247.5 ns in a bound, the
settled gain error fell from -0.071% to -0.005% (design failures, item 25).
Added at each corner, the measured shares exceed 0.1% of full scale at tt
(0.108%), ss_hot (0.119%), ff_cold (0.129%) and ff_hot (0.324%), and stay
within it at ss_cold (0.089%). The amplifier's own noise, which the budget
does not list, is larger than all of them.

9. Drawn core
=============

elacas_core is drawn by layout/elacas_core.py, a klayout.db script that reads
the device sizes from cells/elacas_core.spice. Every input pair is drawn in
common centroid (ABBA) with a dummy finger at each end, and OTA3's base tail
units and the units of each trim bit are interleaved in one array with a
common centroid. Taps lie within 15 um of every diffusion. The core measures
210 x 204 um and passes both DRC decks, LVS and extraction in its own
configuration, signoff/elacas_core.toml.

.. image:: elacas_core.png

10. Not met
===========

The items below are open and stand on signoff/pending with their best
figures.

* settling: 105.3 ns at ss_hot (code 3 of the set 3 to 6; 96.6 ns at the production code 4), 90.3 ns at ff_hot (code 3 of 3 to 5), 75.9 ns at ss_cold (code 6 of 3 to 6), 71.2 ns at ff_cold (code 5 of 3 to 5), 50.4 ns at tt (code 3 of 3 to 5; 39.2 ns at code 4), extracted core; the doublet placement leaves a tail of the error that GMO and GMF hold while v2 lags, 0.05 to 0.1% of the step and largest hot, and with CC the residual moves 0.012% of the step a code, so the neighbours of the production code settle later; the integrator placement did not hold the phase margin and DC gain rows with the settling within the supply row (design failures, items 13, 21, 23 and 24; frequency plan, section 3.3)
* gain_error: 0.282% at ff_hot, 0.103% at ss_hot, 0.073% at tt, 0.070% at ff_cold, 0.037% at ss_cold, extracted core; at tt most of it is the reset's: x is sampled before the slow path has settled the kick of the next input and the last residue, and with phase 1 at 247.5 ns in a bound the settled gain error read -0.005% against -0.071%; a switch that tied x to VCMX early in phase 1 read 0.035% at tt and was left out, as it worsened model_agreement; GMO's input capacitance seen through the cascode's finite isolation was the earlier reading, and the drawn coupling from oo and fo to vout was cut without effect; the settled gain also depends on the residue before it, 0.072% at tt in the bench's order and 0.080% with its inputs reversed (design failures, items 16, 24 and 25)
* function: 2.04% at ff_hot, 1.42% at ss_hot, 0.99% at ff_cold, 0.52% at ss_cold, 0.51% at tt, extracted core; after an input below or above the range v2 winds up and OTA2 brings it back through the slow path, and the clipped output kicks vb and vbc; ideal bounds on v1 and v2 left 0.58% at ff_hot (design failures, items 14 and 20)
* powerup: 2.02% at ff_hot, 1.40% at ss_hot, 1.00% at ff_cold, 0.46% at tt, 0.41% at ss_cold, extracted core; the out-of-range conversions after the supply ramp wind v2 up as in the function row
* error_budget: the measured shares of the error budget add to 0.108% of full scale at tt, 0.119% at ss_hot, 0.129% at ff_cold and 0.324% at ff_hot, against 0.1%, and to 0.089% at ss_cold; the static gain error, the settling at ff_cold and ff_hot and the capacitor mismatch (0.0307%) exceed their shares (datasheet, section 8)
* crossing_ff_hot_high_rc: headroom -36.7 mV at ff, 125 C, 1.7 V with high resistors and capacitors (GMF's and GMO's output cascodes at a 0.5 V output), a run outside CI on the first circuit; the poly level shift follows the resistor corner, and no single value also keeps GMO's pair saturated at ss with low resistors (design failures, item 18)
