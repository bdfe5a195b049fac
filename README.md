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

## Results

Figures below come from `make check` (`signoff run signoff/lastide.toml`) on a clean clone of this
tree at the tt, slow and fast corners of signoff/lastide.limits.toml, unless a row says otherwise.
Every circuit figure is from the schematic (no block is drawn yet), simulated with the kit's junction
areas and estimated wire loads. "Worst" is the worst corner or mismatch sample.

| row | limit | worst | where | source |
|---|---|---|---|---|
| band_low | at most 7.84 GHz | 7.700 GHz | fast | schematic, bank testbench |
| band_high | at least 8.16 GHz | 8.426 GHz | slow | schematic, bank testbench |
| band_overlap | at least 1 code | 1.439 codes | slow | schematic, bank testbench |
| band_low_mid (vctrl = vdd/2) | at most 7.84 GHz | 7.756 GHz | fast | schematic, bank testbench |
| band_high_mid (vctrl = vdd/2) | at least 8.16 GHz | 8.344 GHz | slow | schematic, bank testbench |
| quadrature_error | at most 2.5 deg | 1.50 deg | tt, 30 mismatch samples | schematic, quadrature testbench (the divider is not drawn yet) |
| duty_cycle | 47.5 to 52.5 % | 49.17 % (range 49.17 to 51.10) | tt, 30 mismatch samples | schematic, quadrature testbench |
| power | at most 40 mW | 29.06 mW | tt | schematic, loop testbench, ten reference cycles after loop closure |
| lock_count | 0 cycles | 0 | tt, slow, fast | schematic, loop testbench, ten reference cycles started in lock |
| lock_sign | 1 | 1 | tt, slow, fast | schematic, loop testbench |
| lock_typical | at most 1000 ns | 666.3 ns | tt | settling run of the fitted phase oscillator and toggle dividers, every other block on transistors (schematic) |
| lock_corners | at most 1000 ns | 666.3 ns at tt, not measured at slow and fast | tt, slow, fast | the same settling run at each corner |
| vctrl_ripple (project row) | at most 5 mV | 2.83 mV | slow (1.74 to 2.83) | schematic, loop testbench, ten reference cycles |
| fb_chain_cold (project row) | fb toggles, 32 tank cycles a period | met | slow, -40 C, both supplies 5 % low | schematic, fb chain testbench |
| fb_chain_cold_duty (project row) | 45 to 55 % | 63.3 % | slow, -40 C, both supplies 5 % low | schematic, fb chain testbench |
| ref_spur, timing_alignment | -40 dBc, 6 ps | not measured | | the injection testbench is not in CI (see below) |
| model_agreement | at most 20 % | not measured | | the comparison with the ten transistor cycles is not built yet |
| loop_bandwidth, phase_margin, jitter, relock, cold_start | | not measured | | the model bench is not built yet |
| logic_bench, logic_reset, logic_setup, logic_hold, logic_route | | not measured | | the logic and its flow are not built yet |

The figures come from the clean-clone run of `.ci/run` at commit b64f11e, before the last two fixes below,
which ended SIGNOFF FAIL on two items that those fixes mend, each checked on that run's own saved
decks and waveforms. In that run one quadrature mismatch sample (28) failed its operating point;
with gmin 1e-11 added to the testbench all 30 saved decks solve, and the table gives their figures.
At slow the ten transistor cycles read one reference cycle of 31 oscillator cycles while every fb
cycle held 32 and the offset moved smoothly; the count is now the oscillator's phase advance over
the reference cycle, which reads 31.93 to 31.99 cycles on that waveform, so lock_count is 0 at every
corner. A clean-clone run of the final tree was stopped after its quadrature testbench, whose 30
samples all solved and read as above; its loop testbench did not run to the end.

The loop testbench finds the band code by the logic's binary search at vctrl = vdd/2 and the preset
vctrl by secant steps on short transients of the whole top cell, calibrates the delay code, the
divider release and the reference phase from one run with the pfd held, then closes the loop with the
reference moved 50 ps late. In the ten checked cycles at tt the fb offset moves from -51.3 to
-16.8 ps. These ten cycles give count_error, correction_sign, power_mw and ripple_mv.

lock_ns comes from a second run of the same testbench, because the whole transistor loop costs about
9 CPU s a simulated nanosecond. In that settling run the tank, cap_bank, coil, output buffer and
divider chain are replaced by a phase oscillator (model/oscillator.va, built by OpenVAF) and three
toggles (model/divider.sp), and every other block of the loop stays on transistors: bias, reference
buffer, delay line, pulse generator, pfd, pump, filter and the reference divider. The oscillator is
fitted at each corner from runs of the whole transistor top cell in the same testbench. Its tuning
comes from the held band runs, and gamma, the quiet point and the tank's frequency under injection
come from the calibration run, whose pulses walk onto the tank's zero crossings after a code change.
The toggle delays come from the same run. At tt the fit gives gamma 0.115, Kvco 425 MHz/V, a quiet point 17.0 ps after the pulse centre and a tank 0.4 MHz faster with the injection on than in the held runs. A charge run of the model holds
the filter's integrating node and reads the pump's static offset (+0.72 ps at tt), and the settling
run starts with fb there and the pulses on the quiet point, then moves the reference 50 ps late when
the pfd is released. At tt the offset overshoots to +22.1 ps and rings near 7 MHz, and it is locked 666.3 ns after the step with a final offset of +0.57 ps (doc/plots/settling_tt.png). At slow and fast the model's charge run still moves fb by 1.52 and 4.76 ps in its last eight cycles, so the settling run is not placed and lock_ns is not measured there. The lock criterion also requires the first 32 locked cycles to drift by
at most 1 ps.

Block testbenches, run by hand through the project runner, drive each repaired block from its real
neighbour, take its current from the bias block and load it with its next stage. Their figures
(schematic, one run a corner unless noted):

| block and figure | testbench | tt | slow | fast |
|---|---|---|---|---|
| pfd and pump static offset at vctrl 0.3 V, vdd/2, vdd - 0.3 V (ps) | pfd | +4.3, +3.5, +5.0 | -1.2, -1.9, +2.2 | +27.6, +28.9, +30.1 |
| pump up and down mismatch, worst over the window (%) | pump | 0.21 | 0.60 | 0.18 |
| pfd up and down overlap (ps) | pfd | 381 | 524 | 273 |
| tank peak, core Vbc, tail headroom (V) | vco | 1.763, 0.180, 0.393 | 1.630, 0.034, 0.347 | 1.893, 0.281, 0.428 |
| tank amplitude, single-ended (V) | vco | 0.263 | 0.207 | 0.317 |
| varactor feed pole over vctrl (MHz) | vco | 155 to 186 | 130 to 155 | 185 to 224 |
| cml_to_cmos duty (%) | fb chain | 50.3 | 50.9 | 49.5 |
| I/Q error with no mismatch at 8 GHz (deg) | quadrature | 0.04 | 0.17 | 0.05 |

With en low at 125 C, vcc 1.575 V and vdd 1.26 V, no lv device of the pump, pfd, cml_to_cmos,
iq_divider or cml_divider sees more than 1.26 V (their standby checks). At the crossings, the vco holds
the tank peak at 1.932 V and Vbc at 0.266 V at fast and 125 C with high supplies, and fb toggles with
32 tank cycles a period at all three crossings of the fb chain testbench, where the cml_to_cmos duty
stays open at slow and -40 C. The envelope chain on the real tank (R18, three attempts), the pulse
generator's gating and its gamma through the delay line (R16 and R19, two attempts) and the
cml_to_cmos duty at the cold crossing (two attempts) are not repaired yet, and each attempt is in
the design failure notes. The loop testbench reads Kvco 425 to 439 MHz/V at its operating point, above the
200 to 360 MHz/V that the loop budget assumes, because the varactor grew to keep its range with a
smaller feed capacitance.

### Run times

CPU times are single-threaded ngspice runs with the Python around them.

| run | CPU |
|---|---|
| whole top cell on transistors | about 9 CPU s a simulated ns, about 20 ms a time step |
| settling top (phase oscillator and toggles, other blocks on transistors) | about 1 CPU s a simulated ns, about 10 ms a time step |
| loop testbench (band search, calibration, ten closed cycles, the model's charge and settling runs) | 87, 61 and 75 CPU min at tt, slow and fast, up to 3 CPU at a time |
| bank testbench | about 4 CPU min a corner |
| quadrature testbench | about 55 CPU s a mismatch sample, 30 samples at tt |
| fb chain testbench (cold crossing row) | about 3.5 CPU min |
| pfd testbench (block, by hand) | about 9 to 10 CPU min a corner |
| vco testbench (block, by hand) | about 3.5 CPU min a corner with its tuning runs |
| pump testbench (block, by hand) | 9 to 20 CPU s a corner |
| standby checks of the pump, cml_to_cmos and dividers (block, by hand) | 2 to 4 CPU s each |
| sizing tables (make tables-check) | 85 s |

`.ci/run` on a clean clone at b64f11e took 81 minutes of wall clock and
285 CPU minutes on 8 cores (`nproc` 8), while two hand runs of the loop testbench shared the cores
for its first 25 minutes. That is over the 60 minutes that CI must stay under. The loop testbench at
the fast corner is the longest path, because its band search and calibration run the whole top cell
one run at a time, and the block measurements that are to replace them are not built yet. At the
landing before this work the project runner recorded 3505 s for the whole of `.ci/run`.

The injection testbench (`make injection`) plans about 540 CPU minutes a corner on transistors. It ran
end to end only on behavioural blocks, with the behavioural threshold's average shortened in a scratch
copy, and on transistors at tt it stopped at its check that the PLL alone holds fb, so ref_spur and
timing_alignment stay open in signoff/pending. The whole transistor settling run (`make loop`) takes
about 100 CPU minutes at tt after the band search and calibration, and the target allows it four hours.
It was last run before the repairs of the pump, pfd, vco tail and cml_to_cmos (doc/plots/lock_tt.png),
and did not lock within 600 ns.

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
| `make settle` | the loop testbench as signoff runs it, with the model's settling run, writing doc/plots/settling_tt.png |
| `make loop` | the whole transistor loop at the typical corner settling after a 50 ps reference step, printing lock time and power and writing doc/plots/lock_tt.png (about 165 CPU minutes on one core; the target allows four hours) |
| `make logic` | the logic testbench, every case of the RTL closed around the behavioural plant |
| `make logic-reset`, `make logic-synth` | the Icarus reset test, and Yosys synthesis checked for latches |
| `make noise` | the noise budget alone with the first-cut loop values (5 to 6 CPU minutes a corner) |

`make bank`, `make quadrature`, `make model-check` and `make loop-check` run one signoff testbench at
one corner (`CORNER=slow` or `CORNER=fast` changes it), and `make plots` redraws the tuning curves.
`make blocks` runs the block testbenches in benches/blocks/ through the project runner
(`python3 -m lastide.spice DECK --corner NAME --cells LIST`).

## Repository

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file, lastide.sp on top, and the coil's pi model |
| rtl/, tb/ | the logic in SystemVerilog, its reset test and the d_cosim wrapper |
| benches/ | signoff testbenches and the scripts that drive them (loop, model, bank, logic, quadrature), the loaded tank, and block testbenches in blocks/ |
| model/ | the phase oscillator (oscillator.va), the toggle dividers, the settling top, the tuning, pump, node and noise measurements, the linear loop and the fit; behavioural blocks with the transistor blocks' ports in behavioural/ |
| lastide/ | measurement package (waveforms, edges, spectrum, quadrature, lock) and the ngspice runner |
| sizing/ | gm/ID, npn and CML delay tables and the scripts that generate them |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest, cases/, fixtures/ and faults/ |
| doc/ | design review, failure notes and plots |
