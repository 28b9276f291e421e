.. ===========================================================================
.. design_review.rst  review findings and the runs that cover them
.. ===========================================================================

=============
Design review
=============

1. Findings on the plan
=======================

The plan was reviewed before any circuit existed. The table lists each finding
with its failing case, its severity, the fix, and the test or run that covers
it now. Rows are named in the sign-off configuration, and each is run by
``signoff run signoff/elacas.toml`` at every corner unless the row says less.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Plain transmission gates nearly off between 0.85 and 1.15 V at
       ss_cold and 1.7 V
     - high
     - S_in, S_fb, S_rp, S_rm and the bench's next-stage switch are the
       bootstrapped elacas_switch; S_rn passes 0.65 V and stays a plain
       elacas_tg
     - switch bench, rows switch_ron and switch_ron_tg (under 200 ohm from
       0.5 to 1.3 V); residue row at ss_cold
   * - R2
     - OTA3's tail and the trim branches out of saturation; OTA1's and GMO's
       tails near 0.1 V at ss_cold
     - high
     - OTA3 near gm/Id 8 with its own replica reference VB3; input pairs at
       L of 0.5 um or more; every tail at 1/3 uA/um for a Vdsat near 70 mV
     - headroom bench, row headroom (Vds less Vdsat of every tail and
       cascode at 0.5 and 1.3 V output); met at tt and ff_cold, on the
       pending list for the other corners
   * - R3
     - GMO's Cgd beside Cf costs about 3% of gain
     - high
     - NMOS cascodes on both branches of GMF and GMO; Cf drawn 0.6 fF short
       of a unit for the capacitance left between x and vout
     - gainerr row
   * - R4
     - DC gain near 84 dB at code 0 before corners and range ends
     - high
     - inner stages with L = 3 um input pairs and L = 1 um loads; cascoded
       feedforward outputs
     - gain bench at code 0, outputs 0.5 to 1.3 V, row dc_gain
   * - R5
     - The next stage's capacitor keeps the last residue and the step is
       measured on the wrong charge
     - high
     - the benches hold the next stage's capacitor at VREFM in phase 1 through
       an elacas_switch; residue cases start it at VREFN and VREFP
     - trim and residue benches
   * - R6
     - Trim steps too coarse and the chosen code at the end of the range
     - high
     - I3 = (0.6 + 0.1 code) I3nom; code searched by the production procedure,
       whose first reading is taken 60 ns after phi2, once the main response
       has rung down
     - trim bench, row trim_code (1 to 6)
   * - R7
     - Untrimmed gain error read at phi2's fall carries the doublet
     - medium
     - gainerr reads the settled gain after 300 ns of phase 2
     - gainerr, residue and stage rows
   * - R8
     - After an over-range conversion GMF and OTA3 outrun GMO in the reset
       loop
     - medium
     - GMF's and OTA3's tails at code 7 stay under 0.9 of GMO's 760 uA tail
       (0.84 at tt and 0.90 at ss_cold by the drain currents)
     - residue bench (1.6 V input with dac_p, then a normal conversion) at
       every corner; powerup row. The conversion after the over-range input
       is 2.2 mV low at tt, because v1 and v2 wind up, so the function row is
       on the pending list
   * - R9
     - Noise of both phases two to three times the stretch row
     - medium
     - none yet; OTA1, OTA2 and their loads scale together if it is needed
     - noise bench, stretch row noise_stretch (printed, gates nothing)
   * - R10
     - phi1e overlapping phi2 from outside shorts a reference onto x
     - low
     - a reference switch is on only while phi2 is high and phi1 and phi1e
       are low
     - logic bench cases with overlapping clocks, row logic_bench; planted
       fault refer_ignores_phi1e
   * - R11
     - Capacitor mismatch share holds only at one sigma
     - low
     - the share is stated at one sigma
     - offset bench prints each sample's gain error (gain_error_pct)
   * - R12
     - A plain S_fb puts a pole inside the unity-gain reset loop
     - high
     - S_fb is a bootstrapped switch
     - switch bench, row switch_ron_fb (under 100 ohm); trim bench,
       row reset_phase_margin

2. Cases from a second review
=============================

A second reading of the plan gave three more cases. Each held when it was
simulated, and each is covered as below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - S1
     - A part keeps one trim code over temperature and supply, but a code
       chosen again at each corner lets the rows pass with codes that no part
       can have
     - the trim bench searches the code at 27 C and 1.8 V with the corner's
       process and holds it at the corner's temperature and supply
     - trim bench, rows settling, phase_margin, reset_phase_margin and
       trim_code; settling at the cold and hot corners is on the pending
       list
   * - S2
     - OTA3's code-0 tail can't supply the output's static current at 1.3 V
       plus the offset current of GMO and GMF, so the DC gain falls to about
       gmf A1 / GL
     - OTA3 scaled by 1.6 at its own density, C2 raised to put zA back on
       p3, GMO's tail raised to 760 uA
     - gain bench over 30 mismatch samples, row dc_gain_mismatch (at least
       95.6 dB)
   * - S3
     - A single pair of readings for each code is buried in the amplifier's
       noise, so production picks a code almost at random
     - each reading averages 10,000 conversions, and the code with the
       smallest magnitude of residual overshoot is taken
     - trim bench figure code_noise_agree_pct, the share of seeded noisy
       trials that choose the noiseless code (32% at tt, against 9% with
       one conversion a reading); still open on the pending list

3. Cases from the review of the first circuit
=============================================

The first whole circuit was reviewed by reading its netlists and the
waveforms of its benches. The table lists each case with the change that
answers it, the run or row that covers it, and its state after the sign-off
run named in the README's results table. Items of the design failures document
hold the attempts and their figures.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 27 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - C1
     - The headline step peaks 15 to 19% above its final value 10 ns after
       phi2, and the peak sets the settling
     - high
     - none that held. The first circuit's loop gain at tt had zB near 25
       MHz and its unity crossing near 77 MHz, and a linear model of that
       two-integrator shape alone gives about 15% of overshoot, so most of the
       peak is linear and not a large-signal effect. Bounding v1 (a larger C1 of 40 to 100 fF)
       cut the peak to 12 to 14% and did not settle sooner
     - trim bench figure peak_pct at every corner; row settling
     - wrong in part, open
   * - C2
     - The trim does not reach the slow tail, and vbc is a slow node inside
       the signal path
     - high
     - vbc from a diode replica on a poly resistor at 40 uA, which recovers
       within about 20 ns, and C2 placed again so that the residual at 60 ns
       crosses zero inside the codes at every process. The residual still
       drifts with temperature and supply, so the held code misses at the hot
       and cold corners (failures, items 10 and 13)
     - trim bench at every corner; rows trim_code and settling; the trim
       bench's reading margin
     - fixed at 27 C, open over temperature
   * - C3
     - An input below the range winds v1 and v2 up the other way, and the next
       conversion is 1.1% off at ss_cold
     - high
     - none built. A smaller C2 helped the over-range case only, restore
       switches in phase 1 made the step much worse, and simple clamps were
       too loose or needed a gate below 0 V (failures, item 14)
     - residue and powerup benches with an under-range and an over-range
       conversion at every corner; rows function and powerup
     - open
   * - C4
     - The DC gain collapses over mismatch at ss_cold at a high output
     - high
     - a 35 uA standing current into vout centres OTA3's share at every corner
       (failures, item 12)
     - gain bench, rows dc_gain_mismatch and dc_gain_mismatch_ss_cold
     - one sample of 30 missed at ss_cold, open
   * - C5
     - The triode level shifters rise at the hot corners, and headroom is
       negative at ff_hot
     - high
     - poly-resistor level shifters, tails 1.5 times wider and GMO's pair at
       176 um (failures, item 11)
     - headroom bench, row headroom at every corner
     - fixed
   * - C6
     - The gain error rests on Cf drawn short against a feedthrough between x
       and vout that moves with the corner
     - medium
     - the gain error is judged with the extracted core. The feedthrough was
       traced to GMO's input capacitance seen through the cascode's finite
       isolation, and no fix that kept the settling was found (failures,
       item 16)
     - row gain_error on the extracted core
     - open
   * - C7
     - S_fb's offset takes the top residue to about 1.344 V, above the gain
       bench's 1.3 V
     - medium
     - the gain bench has a level at 1.37 V, 1.3 V plus the largest common
       offset of the stage bench at any corner (62.6 mV at ff_cold)
     - own row dc_gain_top
     - covered
   * - C8
     - The trim bench judged the first conversion, with the boost capacitors
       still empty
     - low
     - the trim bench judges the second conversion of its run
     - trim bench and its tests
     - fixed
   * - C9
     - The noise estimate leaves out the reset's correlated sampling
     - medium
     - each amplifier noise source is now combined over both phases with the
       charge left on the summing node, as the noise bench and the README state.
       Flicker noise is a small part, and OTA1's thermal noise over the loop's
       band dominates, so the estimate rose instead of falling
     - noise bench, stretch row noise_stretch
     - wrong in part, stretch row missed

The change of the bias network (poly-resistor level shifters, a 40 uA vbc
branch, the standing current into vout, and wider tails and GMO pair) was then
reviewed apart from its design, with only the specification and the changed
cells as input. The findings are the rows below, in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 27 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - V1
     - vbn, charged by 10 uA, reaches its level about 1.8 us after the supply
       ramp at ss_cold, and the first residue after power-up is 0.178 V
       instead of 1.30 V
     - high
     - the vbn branch at 40 uA (failures, item 15)
     - row powerup at ss_cold
     - fixed
   * - V2
     - After an out-of-range conversion v2 is still more than 0.4 V from its
       level at the next sample, and the standing current adds to it at ff_hot
     - high
     - none built (failures, item 14)
     - rows function and powerup
     - open
   * - V3
     - The standing current only shifts OTA3's window, and its own mismatch
       (1.8 uA sigma at ss_cold) adds to the offset currents, so one sample of
       30 falls to 78.5 dB at ss_cold
     - high
     - none kept (failures, item 12). A larger mirror for the standing current
       was not built
     - row dc_gain_mismatch_ss_cold
     - open
   * - V4
     - The poly level shift follows the resistor corner, and with high
       resistors at ff and 125 C the output cascodes leave saturation
       (headroom -37 mV)
     - medium
     - none built (failures, item 18)
     - crossing runs outside CI; listed as crossing_ff_hot_high_rc
     - open
   * - V5
     - The headroom bench reads tails and cascodes only, not the input pairs
       or the standing current's device, so GMO's pair at ss with low
       resistors (6 to 11 mV into triode) passes it
     - low
     - none yet; the crossing case V4 is listed
     - headroom bench
     - open

Two faults were found on the way and are fixed. The tail line vbn took 2.5 us
to charge at power-up at ss_cold (failures, item 15), and Magic's one device a
finger made the extracted core too large to simulate in parallel (item 17).

4. Cases from the review of the built stage
===========================================

The built stage was reviewed with its core drawn and extracted, the model,
the logic's flow and the datasheet in place. The table lists each case with
the change that answers it, the run or row that covers it, and its state
after the sign-off run named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 27 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - D1
     - The low zero sits on the output pole GL/CL, and GL moves with the
       output level, temperature and supply, so the code held from 27 C
       leaves a slow tail at the hot corners
     - high
     - The integrator placement was derived, sized and taken to transistors
       in three steps and two variants (frequency plan, sections 1 and 2;
       failures, item 21). None met the settling, phase margin and DC gain
       rows together within the supply row, so the core keeps the doublet
       placement with faster mirrors in OTA1 and OTA2. Reading the step's
       internal nodes found a second cause at the hot corners: the summing
       node's junctions leaked about 0.44 nA, and the output drifted by
       1.1 mV/us; an off PMOS on x now returns that current (failures, item
       23). The tail left is the error that GMO and GMF leave while v2 lags
       (frequency plan, section 3.3)
     - ``make plan`` (frequency plan, section 3) and the trim bench at every
       corner
     - open, settling on the pending list
   * - D2
     - The settling row holds only the code that the procedure picks
       without noise
     - high
     - The trim bench settles every code that the procedure picks in 1000
       seeded noisy trials and prints the set (code_set_low, code_set_high,
       settle_ns_cN) and the reading margin against the reading's noise
     - trim bench, rows settling and settling_stretch, and its reading
       margin
     - done; with CC (case U1) the readings of neighbouring codes lie 3.2 to
       4.2 times their noise apart, so the procedure decides
   * - D3
     - An output offset of 32 to 61 mV, mostly S_fb's charge, which the
       residue rows remove unstated
     - high
     - an NMOS dummy on x turned on as S_fb opens (failures, item 20); the
       README and datasheet state that the residue rows remove the mean
     - residue, stage and powerup benches print offset_mv; own row
       output_offset, within 25 mV
     - met
   * - D4
     - Gain error of 0.223% at ff_hot, with oo and fo coupled 13.1 and 8.9
       fF straight to vout in the drawing
     - high
     - every source and drain strip ends at its own track and vout's track
       keeps away from oo and fo (11.8 and 7.7 fF). The gain error did not
       move, and with both capacitors deleted from the old extraction it
       read the same, so the coupling is not its cause (failures, item 16)
     - layout test (extracted coupling printed and bounded at 0.1 fF per um
       of cascode width); gainerr row on the extracted core
     - open, gain_error on the pending list
   * - D5
     - Dummies on separate islands and the PMOS mirrors of GMO and GMF side
       by side
     - high
     - not built yet; the drawing for matching and current follows
     - none yet
     - open
   * - D6
     - 760 and 420 uA tails in 0.4 um tracks with single vias
     - medium
     - not built yet
     - none yet
     - open
   * - D7
     - The trim switches' gates on 133 to 139 um of metal 2, an antenna
       ratio near 650
     - medium
     - not built yet
     - none yet
     - open
   * - D8
     - The model is partly fitted (CL, C2, CF and the output-current curve)
     - high
     - not built yet; the model's measurement follows
     - model bench, model_agreement
     - open
   * - D9
     - No fault in CI moves a model figure
     - medium
     - not built yet
     - none yet
     - open
   * - D10
     - The offset bench runs from bare DC sources with an inductor into x
     - medium
     - the offset bench runs in the stage environment and supply of the
       other benches, with real clocks, and reads the offset held on x in
       phase 1 and the gain from two settled residues
     - row offset_sigma (30 samples)
     - done
   * - D11
     - The noise estimate is about one LSB, with no contributors named
     - medium
     - the noise bench prints each block's share, and the README and
       datasheet give the largest
     - noise bench, stretch row noise_stretch
     - done; the stretch row is missed
   * - D12
     - The ramp gives no code density, DNL or INL
     - medium
     - not built yet; the long record on the model follows
     - none yet
     - open
   * - D13
     - A fixed kit path when PDK_ROOT is unset, scratch in a machine folder,
       and three files worded beyond what they are
     - low
     - the netlister and the logic tests fail without PDK_ROOT, scratch goes
       under build/, and the test cases, the logic fault and the logic's
       hottest timed corner (100 C) are worded to what they are
     - unit tests
     - done

5. Cases found after the review of the built stage
==================================================

The cases below were found in use of the stage after the review of section 4,
in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 27 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - U1
     - Residues alternating between 1.30 and 0.50 V read 0.105% at tt, as v2
       carried each residue into the next
     - high
     - CC lays vout's level onto v2 as the reset starts (failures, item 24)
     - row function_alternating
     - met
   * - U2
     - Scrambled residues from 0.5 to 1.3 V read 0.101% at code 5 in an
       outside bench; the reset leaves x unsettled after the input's kick
     - medium
     - none kept; an early x-to-VCMX switch cost model_agreement (failures,
       item 25)
     - row function_spread
     - met, 0.095%
   * - U3
     - With CC the model settled 16.9% from the transistors at tt
     - medium
     - next stage's capacitor off vout in phase 1; transconductances at 10 MHz
       (failures, item 26)
     - row model_agreement
     - met, 3.9%
