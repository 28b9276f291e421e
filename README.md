# elacas

elacas is the gain-of-two residue stage at the front of a 10-bit pipeline
converter, in SKY130 (nfet_01v8, pfet_01v8 and cap_mim_m3_1) for a 1.7 to 1.9 V
supply and -40 to 125 C. It samples its input on a 1 pF capacitor in phase 1
and, in phase 2, drives the residue VCMX + 2 (VIN - VDAC) onto the next stage's
1 pF sampling capacitor. Its headline figure is a 0.5 V output step settled to
0.03% within 40 ns at 10 MS/s.

The amplifier is a cascade of three five-transistor OTAs with no Miller
capacitor. Two feedforward transconductors, GMF from the first stage's output
and GMO from the amplifier's input, drive the output node and place two
left-half-plane zeros on the two non-dominant poles. A 3-bit trim of OTA3's
tail current keeps the low zero on the output pole as process moves them. The
code is a static pin, chosen in production from a measured step. The output
pole also moves with temperature, supply and the output level, which the held
code can't follow, so the headline settling is met at no corner yet (section
2 and the frequency plan).

The [datasheet](doc/datasheet.rst) holds the full characteristics, the trim
procedure, the timed real-number model, the noise estimate and the error
budget.

## 1 Block diagram

The stage is built as shown below. Every switch is driven by the synthesised
control logic, and elacas_bias feeds every tail from IREF.

```
              S_in (phi1)      Cs 1 pF           Cf 0.5 pF
    vin  ────────/ ─────┬────||────┬───────────||───────────┬── vout ──/ phi2 ── 1 pF next stage
    vref ────────/ ─────┘          │ x                      │
              S_r (phi2)           ├── OTA1 ─ v1 ─ OTA2 ─ v2 ─ OTA3 ──┤
                                   │            └──── GMF ──────────┤
                                   └──────────────── GMO ───────────┘
    S_fb (phi1e) connects vout to x.  trim[2:0] sets OTA3's tail.
```

The cells are listed in the next table. The leaf cells are those that the
sign-off configuration lists.

| Cell | File | Contents |
|---|---|---|
| elacas_core | cells/elacas_core.spice, layout/elacas_core.py | OTA1, OTA2, OTA3 with its trim mirrors, GMF, GMO; drawn |
| elacas_bias | cells/elacas_bias.spice | mirror network from IREF, references VB, VB3, VBC on poly-resistor level shifts, standing current into the output |
| elacas_switch | cells/elacas_switch.spice | transmission gate with a bootstrapped NMOS gate |
| elacas_tg | cells/elacas_tg.spice | plain transmission gate, for VREFN |
| elacas_ctrl | rtl/elacas_ctrl.sv | switch enables, decision register, trim buffers |
| elacas_amp | cells/elacas_amp.spice | core, bias, stage loads, the carry capacitor CC with its two switches, and wire loads outside the core |
| elacas | cells/elacas.spice | the stage: Cs, Cf, switches, the dummy that takes back S_fb's charge, control, amplifier |

## 2 Results

Every row of the specification and the project's own rows are listed below,
with the figure at tt and the worst figure over the five corners (or over the
30 mismatch samples). The table is written by scripts/results_table.py, which
sets the tt figure from the run's spec/values.csv beside the worst figure and
status of signoff's own spec/table.md. Rows that are missed stand on
signoff/pending with their reason. Every figure comes from the extracted
layout of elacas_core, with the bias network, switches and control logic
simulated from their schematics. signoff words the status of such a mixed run
as "on the schematic". model_agreement sets the timed real-number model
against those extracted transistors, logic_bench runs the logic's RTL and
netlist with the model in Icarus, and the flow rows come from the OpenROAD
layout of the logic. The core's own row, its open-loop DC gain at tt, ss_cold
and ff_hot, passes in signoff/elacas_core.toml.

| Row | Limit | Unit | tt | Worst | Where | Status |
|---|---|---|---|---|---|---|
| dc_gain | at least 84 | dB | 105 | 96.361 | ff_hot | met on the schematic |
| phase_margin | at least 55 | deg | 73.1 | 71.391 | ss_cold | met on the schematic |
| settling | at most 40 | ns | 50.38 | 105.25 | ss_hot | missed on the schematic |
| gain_error | at most 0.05 | % | 0.07258 | 0.28182 | ff_hot | missed on the schematic |
| offset_sigma | at most 5 | mV | 1.91 | 1.9102 | tt, sigma of 30 samples | met on the schematic |
| supply_current | at most 1.4 | mA | 1.392 | 1.3918 | tt | met on the schematic |
| model_agreement | at most 15 | % | 3.946 | 13.28 | ss_cold | met on the schematic |
| function_typical | at most 0.1 | % | 0.06822 | 0.068223 | tt | met on the schematic |
| function | at most 0.1 | % | 0.5052 | 2.0392 | ff_hot | missed on the schematic |
| reset_phase_margin | at least 45 | deg | 74.05 | 70.857 | ff_hot | met on the schematic |
| powerup | at most 0.1 | % | 0.457 | 2.0181 | ff_hot | missed on the schematic |
| logic_bench | at most 0 |  | 0 | 0 | tt | met |
| flow_violations | at most 0 |  | 0 | 0 | tt | met |
| flow_setup_slack | at least 0 | ns | 0.2596 | 0.2596 | tt | met |
| flow_hold_slack | at least 0 | ns | 0.1985 | 0.1985 | tt | met |
| settling_stretch | at most 30 | ns | 50.38 | 105.25 | ss_hot | missed on the schematic (stretch) |
| noise_stretch | at most 150 | uV | 762.7 | 815.72 | ff_cold temp=125 | missed on the schematic (stretch) |
| switch_ron | at most 200 | ohm | 48.72 | 71.807 | ss_hot | met on the schematic |
| switch_ron_tg | at most 200 | ohm | 71.65 | 131.86 | ss_hot | met on the schematic |
| switch_ron_fb | at most 100 | ohm | 48.53 | 71.807 | ss_hot | met on the schematic |
| headroom | at least 0 | V | 0.0337 | 0.013283 | ss_cold | met on the schematic |
| trim_code | at least 1, at most 6 |  | 4 | 4 | tt | met on the schematic |
| dc_gain_mismatch | at least 84 | dB |  | 102.48 | tt sample 13 | met on the schematic |
| dc_gain_mismatch_ss_cold | at least 84 | dB |  | 99.662 | ss_cold sample 24 | met on the schematic |
| dc_gain_top | at least 84 | dB | 104.1 | 95.854 | ff_hot | met on the schematic |
| function_alternating | at most 0.1 | % | 0.07254 | 0.072539 | tt | met on the schematic |
| function_spread | at most 0.1 | % | 0.09472 | 0.09472 | tt | met on the schematic |
| output_offset | at least -25, at most 25 | mV | -0.681 | -11.134 | ff_hot | met on the schematic |
| ctrl_levels | at most 0 |  | 0 | 0 | tt | met on the schematic |

Figures from `signoff run signoff/elacas.toml` on the cells of this revision, with the extracted core (2026-12-26).

The headline step at tt with the chosen code (4) is plotted below, with the
extracted core. The plot is drawn by scripts/plot_step.py from the trim bench's
record of the same run.

![Headline step at tt](doc/step_tt.png)

The residue rows (function, function_typical, function_alternating,
function_spread and powerup) judge each residue after the mean error of their
conversions is removed, as the later stages and the digital correction of a
pipeline remove a common offset. That mean is the stage's output offset, and
the own row output_offset holds it between -25 and +25 mV, a quarter of the
sub-converter's 0.1 V redundancy. An NMOS dummy on x, switched on as S_fb
opens, takes back the charge that S_fb leaves there, and an off PMOS on x
returns the current that the n+ junctions on x leak at 125 C, which drifted
the output by 1.1 mV/us (design failures, item 23). The residue bench reads
-0.7 mV at tt and -11.1 to +4.8 mV over the five corners in the sign-off run
of the table above, against +31.7 to +61.0 mV on the cells of an earlier
revision with the dummy removed (`signoff sim` of the residue bench at each
corner).

A residue also leaves v2, OTA3's input, at the level that holds it, about
81 mV lower for every volt above VCMX, and the unity-gain reset brings v2 back
only through OTA2, at the doublet's slow pole. CC, a 0.1 pF capacitor in
elacas_amp, follows vout while S_fb is open and is laid onto v2 as S_fb
closes, so that its charge returns v2 at once to about its reset level. On the
cells of the previous revision, without CC, a residue carried 0.8 to 1.5 mV
for every volt of the one before, and residues alternating between 1.30 and
0.50 V read 0.107% at tt (design failures, item 24). The trim bench runs that
sequence at every code that the production procedure picks, and the own row
function_alternating holds it within the function_typical limit at tt. In the
sign-off run of the table above it reads 0.044, 0.059 and 0.073% at codes 3, 4
and 5.

The trim bench also runs twelve residues spread from 0.5 to 1.3 V in a
scrambled order, after four warm-up conversions, at every code that the
procedure picks at tt. That run drives the clocks from kit buffers (buf_2) and
the next stage's switch from buf_8 and inv_4. It holds the references behind
10 ohm from their 50 pF, feeds VIN through 50 ohm, and reads each residue 0.1
ns before the next stage's switch starts to open. The own row function_spread
holds it within the function_typical limit. In the sign-off run of the table
above it reads 0.063, 0.079 and 0.095% at codes 3, 4 and 5, 0.005% under the
limit at code 5. Most of that error comes from the reset. As phase 1 starts,
the next input's step onto Cs and the last residue on vout reach x, and the
slow path has not brought v1 and v2 back when S_fb opens. So x is sampled off
by an amount that follows the input. In bounds with ideal elements, a phase 1
of 247.5 ns read 0.030 and 0.052% at codes 3 and 5, and moved the settled gain
error of the gainerr conversions at tt from -0.071% to -0.005%. A switch that
ties x to VCMX for the first 5 ns of phase 1 read 0.027 and 0.048%. Built on
transistors with a delay line in elacas_ctrl, it met the gain_error row at tt
(0.035%), but it worsened model_agreement by over a tenth, so it was left out
(design failures, item 25).

model_agreement is met at every corner in the sign-off run of the table
above: the model's 0.03% settling time lies 3.9% from the extracted
transistors' at tt and at most 13.3% from them, at ss_cold. The model holds
the next stage's capacitor off vout in phase 1, as the benches do, and takes
its transconductances at 10 MHz, where OTA2's and GMF's lie about a tenth
below their 1 kHz values because their shared reference vb follows v1. Its
main response still rings less than the transistors', since OTA1's mirror
pole lies outside its three poles, so at tt it enters the 0.03% band from
above and the transistors from below (datasheet, section 6; design failures,
item 26).

The noise figure is an estimate from .noise of the two static phases, 1 kHz to
100 GHz, plus kT/C, not a periodic noise analysis. The reset stores the
amplifier's own noise on the summing node at the end of phase 1, and phase 2
amplifies it again. Each noise generator of the amplifier is therefore counted
as the difference of two correlated samples taken 51 ns apart, the phase-2
sample with the noise gain a and the stored one with a - 1/G (G = 2), with a
cross term that varies as cos(2 pi f 51 ns). Offset and slow noise reach the
input with the weight 1/G, as VCMX reaches the residue, while white noise keeps
the power of both samples. The switches, references and next-stage load count
once in each phase. scripts/noise_estimate.py sums the per-device spectra that
the noise bench writes, and gives each block's share of the noise power. In the sign-off run
of the table above (tt at 125 C, extracted core, 762.7 uV in all), OTA1 gives
79.2% of the input-referred noise power, GMO 8.7%, GMF 4.6%, the bias 3.0% and
OTA2 1.7%, and OTA1's input pair alone gives 59%.
In the noise bench at ss_cold and ss_hot, both at 125 C, the operating point
converged only by ngspice's true gmin stepping, after dynamic gmin stepping
failed. The trim code is chosen at 27 C and 1.8 V with the corner's process,
and held at the corner's own temperature and supply.

## 3 Ports

The top cell's ports are listed below. Clocks and the decision are 1.8 V logic
levels.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| vin | input | sampled input, 0.5 to 1.3 V |
| vout | output | residue, into the next stage's switch and 1 pF |
| vcmx, vrefp, vrefm, vrefn | input | 0.80, 1.05, 0.85 and 0.65 V |
| iref | input | 10 uA bias reference, sunk by the stage |
| phi1, phi1e, phi2 | input | non-overlapping clocks, phi1e falls 1 ns before phi1 |
| dac_p, dac_n | input | decision, taken on phi1's falling edge |
| trim2, trim1, trim0 | input | static trim code |
| rst_n | input | clears the decision register to the mid reference |

## 4 Trim procedure

The code is chosen once for each part, at 27 C and 1.8 V, and held over
temperature and supply. The headline conversion (VIN = 1.3 V with dac_p, the
next stage's capacitor held at VREFM in phase 1) is applied at each code with a
phase 2 held for 300 ns, after one conversion that charges the boost
capacitors. The next stage's capacitor is read 60 ns after phi2 rises and again
at the end of phase 2, and the difference in % of the 0.5 V step is the
residual overshoot of that code. The first reading comes after the main
response has rung down, so that it holds the slow tail of the doublet that the
trim cancels. Each reading is the average of 10,000 conversions, because a
single reading is buried in the amplifier's noise. The code with the smallest
magnitude of residual overshoot is chosen, and the lower code on a tie.

## 5 Drawn core

elacas_core is drawn by layout/elacas_core.py, a klayout.db script that reads
the device sizes from cells/elacas_core.spice, so that a resize follows into
the layout and its LVS. Every input pair is drawn in common centroid (ABBA)
with a dummy finger at each end, and OTA3's base tail units and the units of
each trim bit are interleaved in one array with a common centroid. Taps lie
within 15 um of every diffusion. The core measures 210 x 204 um. Its own
configuration, signoff/elacas_core.toml, passes DRC in both decks, LVS and
extraction, and holds the core's open-loop DC gain at tt, ss_cold and ff_hot.
A planted layout fault (a metal-2 track one grid step too close) is caught by
its DRC.

Magic extracts one transistor for every finger, and a bench with six copies of
the core then needed about 3 GB. scripts/merge_fingers.py merges the parallel
fingers of the extraction into one device each and drops the shorted dummies,
keeping every parasitic capacitor, and both configurations simulate that
netlist. The benches of signoff/elacas.toml all run on the extracted core,
while the bias network, switches and logic stay schematic.

![Drawn core](doc/elacas_core.png)

## 6 Building and testing

The build needs the SKY130 PDK under $PDK_ROOT, ngspice, Yosys, Icarus Verilog,
OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, KLayout's Python module
(the klayout package), Python 3 with NumPy and pytest, and `signoff`, the sign-off command that the project needs and does not
contain. `signoff` judges every row of the specification. Only a run whose
last line is SIGNOFF PASS is signed off. Every tool run of the build goes
through scripts/bounded.sh, which ends it after a time limit and fails with
the tool's name, and runs a Yosys synthesis that timed out once more.

| Command | What it does |
|---|---|
| `make` | synthesises the control logic, draws and extracts the core, and runs the headline step at tt with the trim search |
| `make layout` | draws the core into build/gds and writes its merged extraction into build/merged |
| `make layout-plot` | draws doc/elacas_core.png from the GDS |
| `make flow` | takes the synthesised logic through the OpenROAD flow and prints its violations and slack |
| `make ramp` | runs the model's slow residue ramp at every corner and draws its plots (needs matplotlib) |
| `make plots` | runs the trim and gain benches at every corner and draws the datasheet's plots (needs matplotlib) |
| `make plan` | runs the frequency plan's linear and real-number models at every corner with GL, G1 and G2 scaled, and writes build/plan/plan.txt |
| `make test` | builds everything, runs the project's own tests, runs `signoff run` on each configuration in signoff/ and prints signoff/pending |

signoff/pending lists every row that is not met yet, with its best figure, and
every part of the specification that is not built yet.

## 7 Documents

The [datasheet](doc/datasheet.rst) gives the stage's characteristics at every
corner, the trim procedure, the model and the error budget.

doc/design_review.rst holds the review findings on the plan with the run that
covers each. doc/failures.rst holds the design failures met so far, with their
cause and fix. doc/frequency_plan.rst derives the two zero placements, records
the integrator placement's sizing on transistors, and gives the plan run on
the core as built.
