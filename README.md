# Lastide

Lastide is a clock generator IP for mixed-signal SoCs on IHP SG13G2. It is a subharmonically
injection-locked PLL: a charge-pump loop with N = 32 sets the free-running frequency of an npn13G2
LC oscillator, and every rising edge of the 245 to 255 MHz reference is injected into the tank as a
short pulse, which suppresses the oscillator's noise far beyond the loop bandwidth. An envelope
detector sees the amplitude dip that a misplaced pulse leaves in the tank, and the injection delay is
set where the dips vanish. The IP gives 7.84 to 8.16 GHz and, through a CML divide-by-2, 3.92 to
4.08 GHz in I and Q. The HBT and CML blocks run from 1.5 V, the CMOS from 1.2 V.

```
 ref ─ ref_buffer ─┬──────────────────────────────────────── pfd ─ charge_pump ─┬─ vctrl
                   │                                          ▲ fb               loop_filter
                   └─ delay_line ─ pulse_generator ─┐         │                  │
                        d[5:0]                      ▼         │                  ▼
                           coil ═══ tank (vco, cap_bank b[4:0]) ─ output_buffer ─ out8p/n
                                      │                                │
              flag ─ comparator ─ threshold ─ envelope_detector        iq_divider ─ ip/in, qp/qn
                                                                         │
                                          fb ─ tspc_div2 x3 ─ cml_to_cmos ─ cml_divider
```

## Outputs

Each output is a CML pair from vcc. The design is simulated with the loads below at every corner
and at the crossings, and the loaded tank (benches/tank.inc) and the loop, fb chain and quadrature
testbenches put them on the pins. ip and in also clock the cml_divider of the feedback path, so a
load beyond the one stated slows the edges that set fb.

| pins | signal | designed load |
|---|---|---|
| out8p, out8n | 7.84 to 8.16 GHz | 100 fF on each pin |
| ip, in | 3.92 to 4.08 GHz, I | 50 fF on each pin, beside the cml_divider's input |
| qp, qn | 3.92 to 4.08 GHz, Q, 90 degrees after I | 50 fF on each pin |

## Results

Figures below come from run Z, a clean-clone `.ci/run` at commit 0f391e8 with an empty HOME on the
whole machine (eight cores, nothing else running). It ran every testbench in the configuration at
every corner that it is judged at, and ended SIGNOFF OPEN (exit 0) with 29 of 51 spec items and 3 of
4 faults. Every circuit figure is from
the schematic (no block is drawn yet), simulated with the kit's junction areas and estimated wire
loads. "Worst" is the worst corner, frequency or mismatch sample. doc/plots/tuning.png shows the
loaded tank's tuning of each code that the bank testbench ran in run H, before the varactor gate
hold, which lowers each point by about 2 MHz at tt.

| row | limit | worst | where | source |
|---|---|---|---|---|
| band_low | at most 7.84 GHz | 7.708 GHz | fast | schematic, bank testbench on the loaded tank |
| band_high | at least 8.16 GHz | 8.459 GHz | slow | schematic, bank testbench |
| band_overlap | at least 1 code | 1.687 codes | slow | schematic, bank testbench |
| band_low_mid (project row, vctrl = vdd/2) | at most 7.84 GHz | 7.762 GHz | fast | schematic, bank testbench |
| band_high_mid (project row, vctrl = vdd/2) | at least 8.16 GHz | 8.372 GHz | slow | schematic, bank testbench |
| cap_bank_step_max (project row) | at most 1.25 LSB | 1.037 LSB | fast | schematic, cap_bank testbench |
| cap_bank_step_min (project row) | at least 0.001 LSB | 0.943 LSB | slow | schematic, cap_bank testbench |
| power | at most 40 mW | 30.58 mW | tt | schematic, loop testbench, ten reference cycles after loop closure |
| lock_count | 0 cycles | 0 | tt, slow, fast | schematic, loop testbench, ten reference cycles started in lock |
| lock_sign | 1 | 1 | tt, slow, fast | schematic, loop testbench |
| lock_typical | at most 1000 ns | 358.3 ns | tt | lock run of the fitted phase oscillator and toggle dividers, every other block on transistors, pump_en raised with the pfd release as the sequencer drives them |
| lock_corners | at most 1000 ns | 458.2 ns (358.3 to 458.2) | fast | the same lock run at each corner |
| model_agreement | at most 20 % | 9.6 % at slow (6.9 at tt, 5.5 at fast) | slow | step run of the settling top against the ten transistor cycles, both with the pump enabled from the start |
| vctrl_ripple (project row) | at most 5 mV | 4.26 mV (3.41 to 4.26) | fast | schematic, loop testbench, ten reference cycles after the step |
| pump_icp_r (project row) | 1.36 to 1.84 V | 1.730 V (range 1.517 to 1.730) | slow | schematic, pump testbench |
| pump_mismatch (project row) | -1 to +1 % | 0.538 % | slow | schematic, pump testbench |
| pump_settling (project row) | at most 0.1 % | 0.0003 % | slow | schematic, pump testbench |
| pump_turn_on (project row) | at most 200 ns | 166.5 ns (106.4 to 166.5) | slow | schematic, pump enable testbench, pump_en raised with the pfd release |
| pump_enable_charge (project row) | -100 to +100 fC | -95.95 fC (-9.92 at fast, -51.38 at tt) | slow | schematic, the same runs |
| loop_bandwidth | 2 to 5 MHz | 4.493 MHz (range 3.703 to 4.493) | slow | model on measured schematic pump and node figures, model testbench |
| phase_margin | at least 55 deg | 60.75 deg | slow | model testbench |
| jitter | at most 1.5 ps | 0.2143 ps | slow | estimate from the model's noise budget with the corner's measured gamma |
| jitter_stretch (stretch) | at most 1.0 ps | 0.2143 ps | slow | estimate from the model's noise budget |
| quadrature_error | at most 2.5 deg | 1.521 deg | tt, 30 mismatch samples | schematic, quadrature testbench (the divider is not drawn yet) |
| duty_cycle | 47.5 to 52.5 % | 51.60 % (range 49.06 to 51.60) | tt, 30 mismatch samples | schematic, the same run |
| pulse_gamma (project row) | 0.08 to 0.12 | 0.0711 (missed; 0.1187 at tt, 0.0963 at fast) | slow | schematic, pulse testbench through the delay line |
| pulse_gamma_temps (project row) | 0.08 to 0.12 | 0.198 at -40 C, 0.0375 at 125 C (missed) | tt | schematic, pulse testbench |
| pulse_width (project row) | 15 to 25 ps | 30.26 ps (missed; 21.39 at tt, 15.67 at fast) | slow | schematic, pulse testbench |
| pulse_width_temps (project row) | 15 to 25 ps | 25.43 ps at 125 C (missed; 17.63 at -40 C) | tt | schematic, pulse testbench |
| toggle_phase (project row) | at most 0.2 ps | 0.1555 ps | slow | schematic, pulse testbench, inj_en toggled against held |
| toggle_amplitude (project row) | at most 0.15 % | 0.0493 % | fast | schematic, pulse testbench |
| envelope_* (project rows) | margin 0 mV, window 4 codes, 0 codes disagreeing | not measured |  | the envelope testbench is run by hand only (Self-calibration testbenches, below) |
| logic_bench | 0 failures | 1 failure (slip case) | one run | RTL through d_cosim around the behavioural plant, logic testbench |
| logic_reset | 0 unknown outputs | 0 | one run | Icarus reset test |
| fb_chain_cold (project row) | 32 tank cycles in every fb period over more than 50 ns | met at 8.16 and 8.0 GHz | slow, -40 C, both supplies 5 % low, I/Q pins loaded | schematic, fb chain testbench |
| fb_chain_cold_duty (project row) | 45 to 55 % | 52.40 % (52.27 at 8.0 GHz) | slow, -40 C, both supplies 5 % low, I/Q pins loaded | schematic, the same runs |
| ref_spur, timing_alignment | -40 dBc, 6 ps | not measured |  | the injection testbench is not in CI (see below) |
| relock, cold_start | 2 us, 40 us | not measured |  | the model testbench does not run the RTL yet; the logic testbench's behavioural plant reads 1.674 us and 29.29 us, which are not the model's figures |
| logic_setup, logic_hold, logic_route |  | not measured |  | the logic's OpenROAD flow is not built yet |

### Loop testbench

The loop testbench takes the band code and vctrl from the loaded tank (benches/tank.inc: coil, vco
and cap_bank with the envelope detector, threshold, comparator, output buffer, quadrature divider,
cml_divider, cml_to_cmos and the idle pulse generator, every block on the bias block). The logic's
band rule runs on short transients of that tank (model/tuning.py), and vctrl is solved on a parabola
through the chosen code's points until the tank is within 0.2 MHz of N times the reference. Every
transistor deck with the vco holds the varactor gate at its operating point through 100 Ohm for the
first 5 ns, because its feed would otherwise take microseconds to undo the pull of the swing building
up (design failure notes).

One run of the whole top cell with the pfd held calibrates the start. The dividers are released at
20 ns. Over four held reference cycles the run gives fb against the reference and each pulse against
the tank's zero crossings, each pulse timed by the centroid of the injection pair's collector current.
From 36 ns the delay code then climbs 3 codes a reference cycle for eight cycles, so the pulses sweep
more than the half tank cycle over which the pull repeats. The delay step is the line through the
pulse times against the code, and the sine law dtheta = -gamma sin(4 pi (x - q)) / (4 pi) with a
constant drift, fitted to the pulse-to-pulse steps, gives gamma, the quiet point q and the tank's
free-running frequency under injection.

Both runs then start from one planned state (benches/loop.py, plan). With the pfd held, fb sits at the
pump's static offset, less the shift that the running pump gives it, and the pulses sit on the quiet
point plus the residual that the code's step leaves. vctrl is solved on that misalignment: the fitted
free-running frequency under injection is moved to N times the reference plus the pull on the
residual, so the held tank stays where the pulses put it. The closed transistor run keeps the
calibration run's tank. The reference shift and the release put fb on its place, and the code puts
the pulses on the tank. The model's phase run measures its own fb rising edge against its tank, its
last toggle takes up the difference from the transistors' edge, and its oscillator's phase puts its
pulses on the same misalignment. Both runs print fb and the pulse misalignment over the held cycles
before closure against the plan, and start_gap_ps is the model's misalignment less the transistors'.
A unit test holds the two planned starts within 0.5 ps of each other over the wrap, the code range
and the half-cycle choice. Both runs close the loop before the ninth reference edge from their start,
so they hold the same cycles before the step, with the reference moved 50 ps late from that edge on.
Ten reference cycles of the whole transistor run give count_error, correction_sign, power_mw and
ripple_mv.

The model pulls its phase by the sine law at each instant of its injection current, which spreads
over a good part of the tank cycle, while gamma and the quiet point are fitted at the current's
centroid. The pump's phase run therefore measures S, the mean of exp(4 pi i u) over the model's own
current with u the tank phase from the centroid (|S| is 0.46, 0.26 and 0.67 at tt, slow and fast),
and the model card carries gamma / |S| and the quiet point moved by arg S / (4 pi), so that one pulse
pulls by the fitted law.

lock_ns comes from the settling run, in which the tank, cap_bank, coil, output buffer and divider
chain are replaced by the phase oscillator (model/oscillator.va, built by OpenVAF) and three toggles
(model/divider.sp). The bias, ref_buffer, delay_line, pulse_generator, pfd, charge_pump and
loop_filter stay on transistors, because the lock time follows the pump's charge a cycle on the
loaded node and the injection pulse's charge and timing. The envelope chain, the output buffers and
the logic clock's two dividers are left out, because no logic runs here and their load on the tank
is part of the fitted tuning. The kit buffer that drives the logic clock from refc stays, so the pfd
sees the top cell's reference edge. Leaving the dividers out saved 18 percent of a 150 ns settling
run at tt (by hand). step_error_pct compares the first ten cycles after the step in the two runs, each less
its first cycle. The model runs use trap, and a run that stops on a time-step failure is run again
with gear.

The settling top runs twice from the shared start. The step run enables the pump from its start, as
the ten transistor cycles do, and lasts the ten checked cycles; step_error_pct and the model's start
come from it. The lock run raises pump_en together with the pfd release, as the sequencer drives
them, so the pump turns on (Pump enable testbench, below) while the loop starts to act, and lock_ns
comes from it.

The lock run stops 700 ns after the step. In the clean-clone run at ba9b0f0, whose single settling run
enabled the pump from its start, the lock and the 32 locked cycles after it ended by 630 ns at every corner, and in run H by 498 ns. A run that shows no
lock by 700 ns is run again to 900 ns. Note that lock_ns depends on where the run stops, because the
offset keeps falling by about 1 ps between 400 and 900 ns after the step and lock is judged against
the last eight cycles. The tt settling record of hand run E (Loop testbench cost, below) reads
434.3 ns when cut at 900 ns and 402.3 ns when cut at 700 ns.

Hand run D of the loop testbench (`python3 -m benches.loop --corner C` at d6a6e94, schematic, its
settling run enabling the pump from its start) gives the figures below, and run K repeated each of them exactly. The calibration staircase reads gamma 0.091, 0.061 and 0.116 at tt, slow and fast,
the quiet point -2.32, -3.22 and -2.03 ps after a zero crossing, and the tank under injection -0.33,
+1.02 and -0.48 MHz off N times the reference at the preset vctrl. The model's fb rising edge falls
+14.72, +59.83 and -21.71 ps off the transistors' against the tank before its last toggle takes up
the difference. Measured over the held cycles, the transistors sit +0.99, -2.68 and +2.84 ps off the
planned misalignment and the model -1.45, -0.49 and -1.47 ps, so start_gap_ps reads -2.44, +2.19 and
-4.31 ps (design failure notes). In the ten checked cycles the transistors recover 22.5, 20.5 and
21.9 ps of the step and the model 31.6, 32.3 and 25.9 ps.

| corner | count_error | correction_sign | power_mw | ripple_mv | lock_ns | step_error_pct | start_gap_ps |
|---|---|---|---|---|---|---|---|
| tt | 0 | 1 | 29.22 | 3.91 | 402.3 | 18.1 | -2.44 |
| slow | 0 | 1 | 27.60 | 3.02 | 498.3 | 23.7 | +2.19 |
| fast | 0 | 1 | 31.07 | 4.16 | 386.2 | 8.2 | -4.31 |

Before the loop was re-sized, the whole transistor settling run (`make loop` at tt on commit 8457b08,
about 165 CPU minutes) rang near 7 MHz with an overshoot to +28.5 ps and had 9 locked cycles at 600 ns
(doc/plots/lock_tt.png). The settling run of the fitted model on the same circuits rang at a period
about 6 percent shorter with an overshoot to +24.3 ps, and its first ten cycles differ from the
transistors' by 4.4 percent of the step.

### Model testbench

The model testbench measures at each corner, through the corner header and cell netlist, the loaded
tank's operating point and slope at 7.84, 8.0 and 8.16 GHz, and at the centre of those operating
points' vctrl the pump's gain and static offset through the real pfd and the impedance of the loaded
vctrl node (filter, pump output and varactor feed, with the varactor's capacitance scaled by its
measured value with the tank running). Codes 4 and 28 at vdd/2 give the bank's 1/f^2 against code,
which predicts each frequency's band. That code is measured at vdd/2, with its neighbour unless the
frequency lies within a quarter step of it, so the band is the one that the logic's search picks. One
point where 415 MHz/V puts the frequency and two more 15 mV each side of the line's root give Kvco
and vctrl. The operating points lie within half a band step of vdd/2, where the pump's gain and the
node move by well under 1 percent, so the pump and node are measured once. The linear loop
G(s) = Icp/(2 pi) Z(s) 2 pi Kvco / s / N, with the pfd's half period of sampling delay, gives
loop_bandwidth and phase_margin. The loop is sized on that node: 10 pump units (about 630 uA of gain
through the pfd), R 3.2 kOhm, C1 79.4 pF and C2 1.65 pF. In run K the loop reads 3.85 to 4.24 MHz with
66.9 to 67.6 degrees at tt, 4.10 to 4.49 MHz with 61.0 to 63.1 degrees at slow, and 3.69 to 3.79 MHz
with 67.6 degrees at fast. By hand with a given Kvco, the sizing holds
1.92 to 4.77 MHz and at least 58.8 degrees over 200 to 450 MHz/V, so the plan's 2.3 to 4.5 MHz over
that range is missed at its ends. No sizing searched on the measured node met it, because Kvco alone
spans 2.25 times.

jitter_ps is an estimate from the model's noise budget (model/noise.py), not a simulated random
jitter. The tank's impulse sensitivity comes from 20 small charge kicks in one transistor transient
of the loaded tank at a 1.25 ps step, its device noise from .noise at 12 bias points of the cycle, the pump's and
filter's noise from .noise, and the pulse path's edge jitter from .noise of each stage over its slew.
Each source is shaped by the injection transfer of the envelope-detection dissertation (chapter 4)
and the linear loop and integrated from 10 kHz to 100 MHz. Divider and pfd noise are not counted.
Beside each jitter_ps the testbench prints every source's share and the free-running tank's phase
noise at 1 MHz, which is the budget's oscillator source before injection and loop shaping.

The injection strength gamma in that budget is measured at the corner (model/gamma.py). gamma is the
slope of the sine law dtheta = -gamma sin(4 pi (x - q)) / (4 pi), with dtheta the tank's phase
change per pulse in cycles, x the pulse's misalignment from the nearest tank zero crossing (rising
or falling) in cycles and q the quiet point. Two transients of benches/tank.inc, with the pulse
generator enabled, run the band of the 8.0 GHz operating point with vctrl held 30 MHz above it and
30 MHz below it on the measured Kvco. The reference reaches the pulse generator through the kit
inverters, the ref buffer and the delay line at code 32, all fed from the bias block. The tank then
drifts against 32 times the reference by 0.11 to 0.13 of a cycle a reference cycle, so six pulses
after the first sweep more than the sine law's half-cycle period. Each pulse is timed by the centroid
of the summed collector currents of the injection pair, and gamma and q are one least-squares fit of
the change of x from pulse to pulse over both runs, each run with its own drift.

Both sides are needed, because on one side gamma moves with the detune, nearly in proportion. At tt
single runs read 0.044, 0.128 and 0.160 with the tank held 25 MHz below, 12.5 MHz above and 25 MHz
above the harmonic (hand runs of model/gamma.py), and the two 30 MHz runs read 0.188 above and 0.071
below against 0.121 fitted together. The fit over both sides reads the tank near lock, as the loop
testbench's calibration staircase does (0.091, 0.061 and 0.116 at tt, slow and fast in hand run M of
the loop testbench). Each run is 26 ns at the tuning step of 2.5 ps (about 10500 time points). A run
fails where its pulses carry no injection current, number fewer than six or sweep less than half a
cycle, and the pair fails unless its runs drift both ways and hold at least five distinct offsets
together. The measured gamma serves all three frequencies of the corner.

The gamma runs' cost is set by their time points, because the loaded tank takes about 3.7 Newton
iterations a point, and a longer step moves gamma (the single run held 25 MHz above read 0.155, 0.170
and 0.188 at tt at steps of 2.5, 3.5 and 5 ps, with vctrl moved to keep the drift).

| corner | gamma | q (cycle) | drifts above, below (cycle) | jitter_ps | tank at 1 MHz (dBc/Hz) | testbench CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0.121 | -0.048 | +0.110, -0.126 | 0.176 to 0.181 | -103.9 | 443 |
| slow | 0.063 | -0.018 | +0.111, -0.118 | 0.210 to 0.215 | -101.5 | 422 |
| fast | 0.115 | -0.072 | +0.111, -0.132 | 0.162 to 0.164 | -106.4 | 564 |

The table is from run Q (commit 90165eb, schematic, CPU on a shared machine). At tt the pump's share
of the jitter is 0.122 to 0.129 ps, the pulse path's 0.105 to 0.106, the oscillator's 0.067 to 0.068
and the filter's 0.020 to 0.022. Run K's single run held 25 MHz above read gamma 0.160, 0.104 and
0.157 and jitter up to 0.208 ps.

### Self-calibration testbenches

The injection path and the envelope chain are judged on the loaded tank (benches/tank.inc), with the
pulse generator driven by the reference through the kit inverters, the ref_buffer and the
delay_line, every block on the bias block.

#### Pulse generator and pulse testbench

inj_en gates the reference edge at a fourth input of the pulse gate, whose base (hold) rests at vcc
with injection off and is pulled about 0.5 V low by a sink when inj_en is high. The sink is set by
a resistor from a tap of the vref divider, its nmos switch sits under an npn emitter and a
resistor, so no lv drain sees vcc, and it draws nothing from ibias. Every bias current stays on in
both states. A gate input beside the delayed copy follows inp through about 0.4 ns and holds the
gate's tail through the reference's falling edge, which made a second pulse of 14 to 26 fC before
(design failure notes).

The pulse testbench (`make pulse`, benches/pulse.py) runs the two gamma runs of model/gamma.py
(tank held 30 MHz above and below 8.0 GHz, one sine-law fit about the injection current's
centroid) and reads the width at half height of the rising-edge pulses from the same runs. The
toggle case holds the reference still, so no pulse is made, raises inj_en for one 16 ns logic cycle
and compares the tank's crossings and swing over the next 1.5 ns with a run from the same start
where inj_en stays low. It also prints the step at env, the largest voltage across any lv device of
the pulse generator over both runs and its supply power.

The figures below come from run V (the clean-clone `.ci/run` at 50a7df0, schematic), one run of the
pulse testbench a condition at the band and vctrl of its own operating point search. The last line
is hand run T of the same testbench with only the toggle case, at fast with 125 C and vcc 1.575 V.
Run Y (70e2f90, after the cml_divider change) repeats every gamma and width within 0.0001 and
0.01 ps and every toggle phase exactly, and reads the toggle amplitude 0.0426 percent at tt and
0.0180 at slow. At tt and 125 C every loaded-tank run of run Y started only on the runner's second
try, with a shorter first step (design failure notes).

| condition | band, vctrl (V) | gamma | width (ps) | falling edge's charge | toggle phase (ps) | toggle amplitude (%) | largest lv voltage (V) | power, inj_en high and low (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 15, 0.6160 | 0.1186 | 21.39 | 0.77 % | 0.0732 | 0.0411 | 1.239 | 3.22, 3.10 | 342 |
| slow | 7, 0.5819 | 0.0712 | 30.26 | 0.62 % | 0.1555 | 0.0149 | 1.188 | 3.14, 3.02 | 324 |
| fast | 25, 0.6745 | 0.0963 | 15.67 | 0.51 % | 0.0466 | 0.0494 | 1.288 | 3.33, 3.19 | 415 |
| tt, -40 C | 15, 0.5638 | 0.1980 | 17.63 | 1.00 % | 0.0514 | 0.0243 | 1.244 | 2.61, 2.51 | 441 |
| tt, 125 C | 14, 0.6045 | 0.0375 (not trusted) | 25.42 | 0.55 % | 0.1336 | 0.0832 | 1.233 | 3.96, 3.80 | 333 |
| fast at 125 C and 1.575 V, toggle only (hand run T) | | | | | 0.053 | 0.108 | 1.284 | 4.96, 4.75 | 144 |

The falling edge's charge is the worst of 12 edges against the rising edge's. The toggle rows hold
everywhere. gamma misses at slow and at both temperatures and the width at slow and 125 C, because the width follows
the delay line's edge (28, 36 and 51 ps at fast, tt and slow) and the kick over Vt shrinks as it
warms. At tt 125 C the two gamma runs of hand run T read 0.116 and 0.0375 with different quiet
points, so their shared fit is not trusted. The largest lv voltage is always the switch xm_hs from gate to ground,
the logic level plus its edge. A condition costs 5.4 to 7.4 CPU minutes, about half of it in the two
gamma runs and a third in the toggle runs. The toggle rows are judged at tt, slow and fast only.

#### Envelope chain and envelope testbench

The chain follows the aligner of the envelope-detection dissertation (chapter 5, sections 5.2.1 and
5.2.2). The detector keeps its npn followers into a 0.2 pF hold, now behind two sections of
0.5 kOhm and 40 fF. env is AC-coupled into two self-biased CMOS stages with capacitor feedback on a
rail that en switches, and the second stage's output (amp) drives a decision inverter through
60 fF. clear resets all three stages, which are released one after another through kit delay
cells, so each burst is compared with the level sampled just before it. After the last release a
small capacitor from the threshold's output vth lifts the decision input, so amp must fall by about
vth times the capacitor ratio below its sampled level to set the flag. The threshold block is a
replica of the self-biased stage with an rsil and rhigh divider under it (vth 0.295 V at tt,
0.222 V at slow, 0.350 V at fast in the hand decks).

The chain's figures come from hand decks on the loaded tank at band 16 and vctrl 0.76 V, with one
pulse a test. On the pulse generator before the falling-edge fix it flagged correctly at tt, with a
quiet window of -2.6 to +11.6 ps (about 4.9 codes) and a depth of about 2.9 mV at env against an
aligned dip of 1.87 mV, and an offset sigma of 0.11 mV at env over five seeded draws of MOS and HBT
mismatch. At slow nothing flagged by the read 1.45 ns after the edge, and at fast every test
flagged. With the pulse generator of 50a7df0 the aligned dip grew to 2.74 mV at tt (1.05 percent of
the swing) and every test flags at tt, slow and fast. The comparator and threshold take 0.60 mW at
tt from vdd and the detector about 0.3 mW from vcc, and no lv device of the chain sees more than
1.26 V in standby at fast, 125 C and 1.575 V.

The envelope testbench (`make envelope`, benches/envelope.py) finds the operating point with the
logic's band rule, corrects vctrl on a probe run's own frequency to within 0.2 MHz, and then runs
the cold read and the in-lock read from one start, in parallel. Each cold test drops clear and
raises inj_en one reference period before the gated edge, as the logic does, and reads the flag
3.5 ns after it. The in-lock read keeps the injection on at the centre code and changes only the
code for each test. Each test's timing error is the injection current's centroid against the
tank's nearest zero crossing, measured in the run, and each dip is read from the amplifier's level
at the decision stage's release. The divider chain behind the output buffer is left out, because a
comparison run at tt showed it costs 52 percent of the deck and moves the tank by -0.0017 percent in
frequency and +0.099 percent in swing. In hand runs at 50a7df0 the cold read flagged every code at
tt and at slow (window_codes 0), while the in-lock read held 4 codes at tt and 10 at slow, so
disagreeing_codes read 4 and 10. The chain answers the same dip with a gain of about 7.2 in the cold
read and 5.2 in lock at tt. A condition costs 10 to 12 CPU minutes, so the testbench is not in the
configuration while it meets no row (signoff/pending).

#### Pump testbench

The pump testbench (benches/pump.sp) holds vctrl at seven points from 0.3 V to vdd - 0.3 V, with the
pump on the bias block, up and dn from the real pfd (one reference edge gives up alone for 800 ns,
then a reset and one fb edge give dn alone for 800 ns) and the real loop filter on vctrl. It reads
each current as the mean of the last 50 ns of its state, and the filter's R from a second instance
of loop_filter as 1/Re(Y) at 50 MHz. pump_icp_r holds Icp times R within 15 percent of its design
value of 1.6 V (ten 50 uA units times 3.2 kOhm at typical), pump_mismatch holds up against down
within 1 percent, and pump_settling holds the current still within 0.1 percent over the last 100 ns
of each state. The pump fault (the reference unit given the output's multiplier) fails pump_icp_r.

Run U is the pump testbench through `signoff sim` on the pump, pfd, loop filter and bias block that
50a7df0 holds, each corner with and without the fault (the fault applied to a copy of circuits/),
schematic. Run V read the same figures without the fault, at 46, 40 and 40 CPU s.

| corner | Icp over the window (uA) | R (Ohm) | Icp times R (V) | mismatch (%) | CPU (s) | Icp times R with the fault (V) |
|---|---|---|---|---|---|---|
| tt | 494.0 to 511.5 | 3201.4 | 1.581 to 1.638 | 0.075 to 0.201 | 49 | 0.239 to 0.246 |
| slow | 455.4 to 482.4 | 3585.9 | 1.633 to 1.730 | 0.120 to 0.551 | 36 | 0.324 to 0.337 |
| fast | 530.6 to 543.1 | 2859.9 | 1.517 to 1.553 | 0.090 to 0.158 | 43 | 0.194 to 0.199 |

#### Pump enable testbench

The sequencer raises pump_en in the logic cycle in which it releases the pfd, and the pump enable
testbench (benches/pump_enable.sp) does the same, on the bias block, the real pfd and the loop
filter, with vctrl held at mid supply. Two runs hold the pfd in one state (a ref edge gives up
alone, an fb edge dn alone) while pump_en rises at 10 ns, and each current's turn-on is the time
after pump_en from which it stays above 90 percent of its mean over the last 100 ns of the 1 us
run. pump_turn_on is the later of the two. Two more runs drive ref and fb at 250 MHz with fb 100 ps
early, so that every cycle on which the pump acts carries about 50 fC, and release the pfd at 10 ns,
one with pump_en rising then and one with it high from the start. pump_enable_charge counts every
cycle's net charge in full until the pump first acts, and each cycle after that less the same cycle
of the run enabled from the start, over 490 ns. A first form of the testbench put fb on the pump's
static offset by a secant search on the net current, which at slow is not monotonic in the offset
between 0 and 25 ps, so it was dropped (design failure notes). The pump fault with the up switches'
nand on en instead of ready fails pump_enable_charge.

The figures below are from run Z (schematic); the fault row is a hand run at slow through `signoff
sim` with the fault applied to a copy, and run Z's fault runs failed the row at every corner
(+927.35 to +3017.7 fC).

| corner | up on (ns) | dn on (ns) | cycles held off | enable charge (fC) | CPU (s) |
|---|---|---|---|---|---|
| tt | 129.98 | 104.87 | 26 | -51.38 | 196 |
| slow | 166.52 | 130.63 | 32 | -95.95 | 189 |
| fast | 106.38 | 87.74 | 22 | -9.92 | 214 |
| slow, with the fault | 127.15 | 130.63 | 33 | +3017.7 | 238 |

The same testbench on the pump before this repair read the up current on 468.1 ns and the down
current 45.1 ns after pump_en at tt, and -31.3 pC of net charge in the first microsecond against the
run enabled from the start (the first form of the testbench, fb on the reference).

### Logic

The logic (rtl/, SystemVerilog, clocked by ref/4) holds the start-up sequencer, the band search, the
gated timing search, lock and loss of lock, the in-lock re-check with the half-period wrap, standby and
wake, and the register block behind a four-phase handshake. Yosys synthesises it without latches
(2838 generic cells, 379 flops). The reset test in Icarus watches 32 output bits through reset and 64
cycles after it. The logic testbench runs the RTL through d_cosim in ngspice, closed around a
behavioural plant (the phase oscillator with the tt corner's tuning, XSPICE toggles, a behavioural pfd
and a linear pump into the first-cut filter, and an envelope flag from the pulse's distance to the
tank's quiet point). The cold starts stop a whole polling round after the first status read with the
lock bit, and timing_fail a round after the halt. Its ten cases and their figures (hand run at
9e547d9):

| case | result | figures (behavioural plant) |
|---|---|---|
| cold_245 | pass | lock 29.29 us, band 20, window centre 0.16 codes from the plant's, half period 32 codes (31.89) |
| cold_255 | pass | lock 27.47 us, band 13, centre 0.46 codes off (2.46 allowed with the plant's wander), half period 30 (30.64) |
| band_fail (290 MHz) | pass | band fail set, codes kept at 16 and 32 |
| timing_fail (no quiet code) | pass | timing fail set, band 17 and delay 32 kept |
| dead_fb | pass | dead clock at 2.58 us |
| double_fb | pass | dead clock at 2.58 us |
| sampling_edge | pass | fb on the falling reference edge, 18 windows held with no loss |
| slip_10mhz | fail, listed miss | lock never drops within 20 us of the slip |
| drift_fast_step | pass | 86 ps of drift, vctrl 0.625 to 0.764 V, one wrap of 27 codes with a half period of 27 (28.28 ideal), worst 1.51 codes off against 4.38 allowed |
| wake_short_long | pass | relock 0.762 us after a short and 1.674 us after a long standby, codes held |

The slip case fails as a listed miss, because the top cell gives the logic no pfd pulse-width signal
and an oscillator 10 MHz off moves only 0.32 count a window (design review R12). The band search
takes 13.7 to 14.3 us, above its 12 us budget, because five windows of 64 and two of 256 logic cycles
already take 13.3 us. The plant's lock times move by several microseconds with numerical detail
alone (cold_245 locked at 33.16 us in an intermediate version of the testbench's plant).

### Block testbenches

Block testbenches, run by hand through the project runner, drive each repaired block from its real
neighbour, take its current from the bias block and load it with its next stage. Their figures
(schematic, one run a corner):

| block and figure | testbench | tt | slow | fast |
|---|---|---|---|---|
| pfd and pump static offset at vctrl 0.3 V, vdd/2, vdd - 0.3 V (ps) | pfd | +1.18, -0.87, -1.95 | -8.22, -10.54, -11.09 | +23.65, +23.73, +24.17 |
| cycles to settle at the three vctrl points (change under 0.1 ps a cycle for ten cycles) | pfd | 18, 17, 10 | 26, 26, 14 | 11, 11, 12 |
| pump up and down mismatch, worst over the window (%) | pump | 0.20 | 0.55 | 0.16 |
| pump current over the window (uA) | pump | 494 to 512 | 455 to 484 | 530 to 543 |
| pfd up and down overlap (ps) | pfd | 377 to 380 | 532 to 534 | 270 |
| tank peak, core Vbc (V) | vco | 1.758, 0.171 | 1.626, 0.027 | 1.886, 0.270 |
| varactor feed pole over vctrl (MHz) | vco | 155 to 186 | 130 to 155 | 185 to 224 |
| varactor feed capacitance with the tank running, vctrl 0.3 to 0.9 V (pF) | loop filter | 0.79 to 0.94 | | |
| cml_to_cmos duty, farthest from 50 over the fb periods after the first, 7.84 and 8.16 GHz (%) | fb chain | 49.87, 49.85 | 50.25, 50.29 | 49.94, 49.92 |
| cml_divider swing, 7.84 and 8.16 GHz (mV) | fb chain | 384, 379 | 397, 390 | 358, 354 |
| I/Q error with no mismatch at 8 GHz (deg) | quadrature | 0.006 | 0.403 | 0.267 |
| bank capacitance step, largest and smallest (LSB) | cap_bank | 1.031, 0.947 | 1.031, 0.943 | 1.036, 0.944 |

The pump and vco rows were run after the loop re-size and the larger fixed tank capacitor, and
the feed pole row before them, on circuits that those changes do not touch except through the
tank's frequency. The fb chain rows come from hand runs of the fb chain testbench's deck (below),
one frequency a run, and the quadrature row from the signoff quadrature testbench with no mismatch
at its 4 ps step limit, both on the circuits with the 16 um cml_divider clock switches and the
loaded pins. The cap_bank row comes from the cap_bank testbench of the clean-clone run H below,
after the bank's re-trim.

The pfd rows come from hand runs of the pfd testbench at 1fbd7c9. It drives ref from a 250 MHz source with 50 ps edges through 50 ohm and the real ref_buffer, and fb from a
500 MHz clock with 30 ps edges through two kit inverters and the real tspc_div2. It reads the
offset only once the per-cycle change has stayed under 0.1 ps for ten cycles (64 cycles a point),
and turns charge into time with the charge gain measured between two fb positions, 0.61 to 0.67
fC/ps, 22 to 35 percent above the pump's static current. At fast the pfd and pump hold +23.65 to
+24.17 ps of static offset, over the 20 ps of the plan, so design review R24 stays open.

With en low at 125 C, vcc 1.575 V and vdd 1.26 V, no lv device of the pump, pfd, cml_to_cmos, iq_divider or cml_divider sees more
than 1.26 V (their standby checks). At the crossings, the vco holds the tank peak at 1.932 V and Vbc
at 0.266 V at fast and 125 C with high supplies, and fb keeps 32 tank cycles in every period at the
crossings of the fb chain testbench below. The envelope chain's window (R18 and R37), gamma and the
pulse width at slow and at both temperatures (R19, three attempts, Self-calibration testbenches
above) are not repaired yet, and each attempt is in the design failure notes.

#### fb chain testbench

The fb chain testbench (benches/blocks/fb_chain.sp and benches/fb_chain_post.py) drives the output
buffer from a 0.4 V peak sine through 125 Ohm a side and runs the chain as the top cell connects it,
through iq_divider, cml_divider, cml_to_cmos and the three tspc_div2 into the pfd, every block on
the bias block and the outputs loaded as stated under Outputs. The divider reset falls 3 ns into
the run, and one run at 8.16 GHz and one at 8.0 GHz each reach 68 ns. Each fb period is counted in
tank cycles (its length over the tank period, rounded) from the second fb edge after the release to
the end of the run, and fb_chain_cold is 1 only where at least 13 periods all hold 32 and fb still
toggles at the end. The first period is left out, because the chain's first edge from reset comes
up to 0.7 of a tank cycle late and the period reads 31.3 to 32.1 tank cycles in the sine-driven
runs below (33.2 on the loaded tank at band 2). The
duty figure is the cml_to_cmos duty farthest from 50 percent over the fb periods after the first. In
the configuration it runs at slow, -40 C and both supplies 5 percent low.

The table gives hand runs of the same deck, one frequency a run, on this design's circuits
(schematic). The runs at 8.0 GHz and at 7.84 GHz on slow and -40 C, at 8.16 GHz on tt, slow and slow
and -40 C and at 7.84 GHz on tt ran to 65 ns and the rest to 68 ns. The loaded-tank rows replace the
sine by the loaded tank of benches/tank.inc at vctrl = vdd/2 with the rest of the chain added, and
the band sets the frequency. Every run kept 32 tank cycles in every counted period.

| condition | frequency (GHz) | periods counted | duty (%) | cml_divider swing (mV) |
|---|---|---|---|---|
| tt | 7.84, 8.16 | 13, 14 | 49.87, 49.85 | 384, 379 |
| slow | 7.84, 8.16 | 14, 14 | 50.25, 50.29 | 397, 390 |
| fast | 7.84, 8.16 | 14, 15 | 49.94, 49.92 | 358, 354 |
| slow, -40 C, both supplies 5 % low | 7.84, 8.0, 8.16 | 13, 13, 13 | 52.15, 52.27, 52.40 | 279, 277, 275 |
| fast, 125 C, both supplies 5 % low | 7.84, 8.16 | 14, 15 | 49.79, 49.78 | 447, 443 |
| tt, -40 C, both supplies 5 % low | 8.16 | 14 | 51.08 | 298 |
| ss devices, bcs passives and npn, -40 C, both supplies 5 % low | 8.16 | 14 | 52.14 | 284 |
| ff devices, wcs passives and npn, 125 C, both supplies 5 % low | 8.16 | 15 | 49.58 | 431 |
| loaded tank, slow, -40 C, both supplies 5 % low, bands 2, 5 and 8 | 8.327, 8.164, 8.010 | 14, 14, 14 | 52.55, 52.41, 52.29 | |

The same deck on the circuits before the repair, whose cml_divider clock switches were a quarter of
their present width, reads 128 mV of swing at slow, -40 C and both supplies 5 percent low. There fb
made its first edge 102 tank cycles after the release at 8.16 GHz and stopped three periods after
its first edge at 8.0 GHz, and on the loaded tank at band 8 it stopped four periods after its first
edge (design failure notes).

### Run times

CPU times are single-threaded ngspice runs with the Python around them. A command testbench prints
its own `cpu:` line, and a deck testbench records its ngspice process's CPU from the deck's last
shell command, which its post script prints (lastide/cpu.py). The table is from run Z (0f391e8,
clean clone, empty HOME, eight cores, nothing else running).

| testbench (run Z) | tt | slow | fast |
|---|---|---|---|
| loop (tuning points, calibration, ten closed cycles, the model's pump, step and lock runs) | 30.5 CPU min | 35.7 | 39.3 |
| model (tuning points, pump and node, gamma run, noise budget) | 8.0 | 7.8 | 9.4 |
| pulse (operating point, two gamma runs, two toggle runs) | 6.9, and 9.8 at -40 C, 8.6 at 125 C | 6.6 | 8.8 |
| bank (end codes and the codes that meet the range) | 5.9 | 5.5 | 6.1 |
| pump | 54 CPU s | 46 | 58 |
| pump enable (two held states, two clocked runs) | 196 CPU s | 189 | 214 |
| cap_bank | 0.4 CPU s | 0.6 | 0.4 |
| quadrature, 30 mismatch samples | 4.2 CPU min (6.7 to 11.7 s a sample) | | |
| fb chain (slow at -40 C, both supplies 5 % low, two runs) | | 4.5 | |
| logic (ten cases through d_cosim and the reset test, one run) | 9.6 | | |
| fault: pump reference (pump testbench at every corner) | 104 CPU s | 68 | 76 |
| fault: pump up enable (pump enable testbench at every corner) | 264 CPU s | 287 | 237 |
| fault: bank (cap_bank testbench at every corner) | 0.6 CPU s | 0.6 | 0.6 |
| fault: logic (logic testbench, one run) | 10.4 | | |

The testbenches of run Z add up to 219.7 CPU minutes by their `cpu:` lines and its faults to 27.7,
and the shell's time of the whole `.ci/run` read 241.8 CPU minutes of user time and 7.5 of system
time, with 2605 s (43.4 minutes) of wall clock. That is under the 300 CPU minutes of the plan and
over its aim of 220. The machine ran faster than in run Y: the unchanged pump testbench took 46 to
58 s against 81 to 91 in run Y and 40 to 46 in run V. The pump enable testbench and its fault, new
in run Z, are 10.0 and 13.1 of those minutes, and the loop testbench's step run adds about 80 ns of
the settling top at each corner. Run Z was not repeated on two cores.

Run Y, at 70e2f90 on the same eight cores, used 339.9 CPU minutes in the testbenches and 18.1 in the
faults, and its whole `.ci/run` took 3439 s, on a machine that ran the unchanged pump and logic
testbenches 1.7 to 2.3 times slower than run V.

Run V, at 50a7df0 on the same eight cores with a loop testbench run beside it for its first 20
minutes, used 148.5 CPU minutes in the testbenches and 10.3 in the faults, and its whole `.ci/run`
took 1752 s. The envelope testbench is not in the configuration. By hand it costs 10 to 12 CPU
minutes a condition at run V's pace, about 66 for its six conditions.

Run W, a clean-clone `.ci/run` of b4c2d4a (which shares the kicked-tank deck and the cpu line between testbenches, with every deck's text unchanged) on the idle eight cores, gave the same table of figures as run V, exit 0 and SIGNOFF OPEN in 1735 s, with 156.0 CPU minutes in the testbenches and 11.9 in the faults. It was not repeated on two cores either.

The earlier run K (403080e) was not repeated on two cores either. Runs I and J, clean clones of f87f917, ran beside each other,
I pinned to six cores and J to the other two (`taskset -c 0,1`). Both were stopped when their logic
testbenches hung on the checkout path (design failure notes). By then J, after 66 minutes, had
finished the bank, model, quadrature, fb chain and cap_bank testbenches and the loop testbench at tt,
with the loop testbench at slow and fast, the logic testbench and the faults still to run, so at that
pace it would not have ended within CI's 120 minutes. Run L, a clean clone of 3763e1b pinned to two
cores (`taskset -c 0,1`) with the other six mostly idle, had finished the bank, model and quadrature
testbenches after 23 minutes and was 17 minutes into the loop testbench at tt and slow when it was
stopped at 40 minutes, so its whole time was not measured. Run G, on two cores at 146cacd, took 77
minutes.

| run | CPU |
|---|---|
| whole top cell on transistors | 4.5 to 7.7 s a simulated ns and 11 to 19 ms a time step (Loop testbench cost, below) |
| settling top (phase oscillator, toggles, other blocks on transistors) | 0.48 to 0.77 s and 53 time points a simulated ns at tt (Loop testbench cost, below) |
| one tuning point of the loaded tank | about 7.3 CPU s at tt (684 time points, op 0.95 s, parse 1.1 s; hand run at b5a63d4) |
| noise measurements of the model testbench | 66 to 90 CPU s a corner (hand runs at b5a63d4); `make noise` was not rerun |
| whole transistor settling run (`make loop`) | 165 CPU min at tt, before the loop re-size |
| pfd testbench (block, by hand) | about 25 to 26.5 min of wall clock a corner on a busy machine, one process at about a whole core (hand runs at 1fbd7c9) |
| vco testbench (block, by hand) | about 3.5 CPU min a corner |
| sizing tables (make tables-check) | 85 s |

The injection testbench (`make injection`) plans about 540 CPU minutes a corner on transistors. It
now takes the loop testbench's preset and calibration as they are, but it was not run in this work,
and ref_spur and timing_alignment stay open in signoff/pending.

### Loop testbench cost

Every deck of the loop testbench ends with ngspice's `rusage all`, so each run's time points,
Newton iterations and analysis time are in its deck.log. Since the varactor gate hold, the dividers
are released at 20 ns, so the calibration is 68 ns and the ten closed cycles about 74 ns of the whole
top cell. The figures below come from two hand runs
of `python3 -m benches.loop --corner tt`. (E) ran at 522d9e8 with the `rusage all` line added and
with about eight simulations on the eight cores. Its model phase and settling runs had picked up an edited settling top, so those two
were run again on 522d9e8's settling top from the same fit, and the figures of E are from that
second pair. E's own `cpu:` line read 1952 s, and the second pair took about 150 s more than the
first. (F) ran this change with three to five simulations on the eight cores. Seconds are
ngspice's analysis times, which include waiting for a core and so read above the CPU time when
the machine is busy. The decks of E and F are the same except for the settling run's stop, so the
calibration and pump runs show that F's lighter load alone makes its runs 23 to 33% shorter. At
equal load the change saves the last 200 ns of the settling run, about 7% of the testbench.

Both runs give count_error 0, correction_sign 1, power_mw 29.20, ripple_mv 3.54 and step_error_pct
24.0 at tt. lock_ns reads 434.3 ns in E and 402.3 ns in F, which is E's record cut at 700 ns. The
change was also run once at slow and at fast. At fast it starts from the pump offset (-21.17 ps) and
gamma (0.142) of the clean-clone run at ba9b0f0 and repeats that run's ten checked offsets and
step_error_pct, and only lock_ns moves, from 394.2 to 386.2 ns. At slow the tuning start has
changed since that run, so no earlier figure compares. Runs E and F came before the bank's re-trim,
so their figures differ from run H's.

| corner | count_error | correction_sign | power_mw | ripple_mv | lock_ns | step_error_pct | `cpu:` s |
|---|---|---|---|---|---|---|---|
| tt (E, before) | 0 | 1 | 29.20 | 3.54 | 434.3 | 24.0 | about 2100 |
| tt (F) | 0 | 1 | 29.20 | 3.54 | 402.3 | 24.0 | 1506 |
| slow (F) | 0 | 1 | 27.54 | 3.31 | 426.3 | 26.0 | 1692 |
| fast (F) | 0 | 1 | 31.06 | 3.47 | 386.2 | 4.6 | 1591 |

| run | top | simulated ns | time points a ns | rejected points | iterations a point | s (E) | s (F) |
|---|---|---|---|---|---|---|---|
| calibration, pfd held | whole top cell | 88 | 404 | 0.1 % | 3.64 | 527 | 404 |
| ten closed cycles | whole top cell | 91 | 404 | 0.1 % | 3.65 | 703 | 473 |
| pump phase | settling top | 44 | 49 | 20 % | 3.96 | 28 | 19 |
| pump charge | settling top | 315 | 53 | 23 % | 4.05 | 204 | 151 |
| model phase | settling top | 44 | 49 | 22 % | 3.92 | 36 | 19 |
| settling | settling top | 935 (E), 735 (F) | 53 | 24 % | 4.07 | 728 | 359 |
| whole testbench, `cpu:` line, with the tuning points | | | | | | about 2100 | 1506 |

The whole top cell contains 509 PSP MOSFETs, 70 VBIC npn and 135 r3_cmc resistors. Its 2.5 ps
step limit holds it at 404 time points a ns, and device evaluation takes 85% of each run and the
matrix factor 10%. Device evaluation costs 3.4 to 4.3 ms an iteration in E and 2.6 to 3.0 ms in
F, so a step costs 11 to 19 ms.

The settling top contains 301 PSP MOSFETs, 25 VBIC npn and 65 r3_cmc resistors beside the phase
oscillator and five XSPICE models. It takes 53 time points a ns, but about 23% of the points that it
tries are rejected, so an accepted step costs 5.3 Newton iterations. Device evaluation takes 87% of
the run, 1.9 to 2.4 ms an iteration in E and 1.4 to 1.5 ms in F, which gives 8 to 15 ms a step.
The blocks that switch every reference cycle stay on transistors, and the pump, pfd and bias alone
hold 203 of the 301 MOSFETs, so replacing the tank and the divider chain leaves most of the cost of
a step.

| settling top block | PSP MOSFETs | VBIC npn | r3_cmc resistors |
|---|---|---|---|
| charge_pump (as in runs E and F; the present circuit, with its turn-on, has 147 and 7) | 85 | 0 | 5 |
| pfd (two sg13g2_dfrbp_1 of 34 each) | 78 | 0 | 0 |
| bias | 40 | 2 | 2 |
| logic clock, two tspc_div2 | 34 | 0 | 0 |
| ref_buffer | 23 | 2 | 7 |
| delay_line | 18 | 8 | 29 |
| pulse_generator | 7 | 8 | 13 |
| vco loads in model/tank.sp | 3 | 4 | 8 |
| bias pins of the blocks left out | 5 | 1 | 0 |
| loop_filter | 0 | 0 | 1 |
| testbench inverters and the toggles' output inverter | 8 | 0 | 0 |
| total | 301 | 25 | 65 |

The cuts below were run at tt and not kept, because each moved a figure. The model's figures move with the time points alone,
because each pulse centre is read from a parabola through the three samples nearest the peak of a
pulse about 26 ps wide, whose time points lie 6 to 7 ps apart there.

| cut | effect on the run | change at tt |
|---|---|---|
| dividers released at 24 ns instead of 40 ns, before the varactor gate hold | calibration 72 ns, ten cycles 75 ns | gamma 0.154 to 0.377 |
| ten cycles released 16 ns earlier, same calibration | ten cycles 75 ns | response to the step up to 0.7 ps smaller, ripple_mv 3.54 to 3.62 |
| both logic clock stages out of the settling top, 6 fF on refc | 14% less time an iteration | alternate refc edges 0.4 and 1.6 ps later |
| second logic clock stage out of the settling top | not separable from the machine's load | pump static offset 3.79 to 3.99 ps, step_error_pct 24.0 to 26.9 |
| the loop filter's twelve C1 plates as one instance with m=12 | 11 nodes fewer, no measurable time | pump static offset 3.79 to 3.61 ps |

The starts cannot be cut further with the figures unchanged. In the whole top cell the bias lines
settle within 5 ns of the kick, the tank's amplitude within 2 ns and fb's first edge comes 3.3 ns
after the release, but the tank under injection runs 0.83 MHz above N times the reference at 4 ns,
0.36 MHz at 18 ns, 0.20 MHz at 34 ns and 0.07 MHz at 46 ns, and the threshold is still rising (859
to 888 mV over the first 45 ns). The calibration fit reads that drift as pull.

### Bring-up

The loop was first closed with every block behavioural (model/behavioural/, same ports). That loop
locked 394 ns after the 50 ps step (behavioural run, not a transistor figure). Each group of blocks was
then put on transistors alone in the otherwise behavioural loop: bias, pump and pfd, reference path,
fb chain, output buffer with the quadrature divider. Each kept 32 cycles a reference cycle and the
right correction sign. The envelope detector group against the behavioural tank stopped at the first
time point, and runs in the all-transistor loop. Failures met on the way are in doc/failures.rst.

## Use

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 PDK under `$PDK_ROOT`,
OpenVAF, Icarus Verilog (with ngspice's d_cosim library), Yosys, Python 3.11 with the packages in
requirements.txt, and `signoff`, the project's sign-off command.
Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is listed in signoff/pending with its reason.

| command | what it does |
|---|---|
| `make check` | the tests, the sizing tables rebuilt and compared, and `signoff run` on every configuration |
| `make settle` | the loop testbench as signoff runs it, writing the model's lock run (pump_en raised with the pfd release) to doc/plots/settling_tt.png; the committed plot is from a hand run of the loop testbench at tt through `signoff sim`, schematic |
| `make loop` | the whole transistor loop at the typical corner settling after a 50 ps reference step, printing lock time and power and writing doc/plots/lock_tt.png (about 165 CPU minutes on one core; the target allows four hours) |
| `make logic` | the logic testbench, every case of the RTL closed around the behavioural plant |
| `make logic-reset`, `make logic-synth` | the Icarus reset test, and Yosys synthesis checked for latches |
| `make noise` | the noise budget alone with the first-cut loop values (5 to 6 CPU minutes a corner) |
| `make envelope` | the envelope testbench at one corner (`CORNER=...`), by hand, 10 to 12 CPU minutes |

`make bank`, `make cap_bank`, `make quadrature`, `make pulse`, `make pump`, `make pump_enable`, `make model-check` and `make loop-check` run one signoff testbench at
one corner (`CORNER=slow` or `CORNER=fast` changes it), and `make plots` redraws the tuning curves.
`make blocks` runs the block testbenches in benches/blocks/ through the project runner
(`python3 -m lastide.spice DECK --corner NAME --cells LIST`).

## Repository

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file, lastide.sp on top, and the coil's pi model |
| rtl/, tb/ | the logic in SystemVerilog, its reset test and the d_cosim wrapper |
| benches/ | signoff testbenches and the scripts that drive them (loop, model, bank, logic, pulse, envelope, and the post scripts of the quadrature, pump and fb chain testbenches), the loaded tank, and block testbenches in blocks/ |
| model/ | the phase oscillator (oscillator.va), the toggle dividers, the settling top, the tuning, pump, node and noise measurements, the linear loop and the fit; behavioural blocks with the transistor blocks' ports in behavioural/ |
| lastide/ | measurement package (waveforms, edges, spectrum, quadrature, lock, division counts), the ngspice runner, the post scripts' frame and the decks' CPU record |
| sizing/ | gm/ID, npn and CML delay tables and the scripts that generate them |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest, cases/, fixtures/ and faults/ |
| doc/ | design review, failure notes and plots |
