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
tree, at the tt, slow and fast corners of signoff/lastide.limits.toml. Every circuit figure is from the
schematic (no block is drawn yet), simulated with the kit's junction areas and estimated wire loads.
"Worst" is the worst corner or mismatch sample.

| row | limit | worst | where | source |
|---|---|---|---|---|
| band_low | at most 7.84 GHz | 7.737 GHz | fast | schematic, bank testbench |
| band_high | at least 8.16 GHz | 8.495 GHz | slow | schematic, bank testbench |
| band_overlap | at least 1 code | 1.357 codes | slow | schematic, bank testbench |
| band_low_mid (vctrl = vdd/2) | at most 7.84 GHz | 7.809 GHz | fast | schematic, bank testbench |
| band_high_mid (vctrl = vdd/2) | at least 8.16 GHz | 8.427 GHz | slow | schematic, bank testbench |
| quadrature_error | at most 2.5 deg | 2.33 deg | tt, sample 25 of 30 | schematic, quadrature testbench (the divider is not drawn yet) |
| duty_cycle | 47.5 to 52.5 % | 48.96 % (range 48.96 to 50.82) | tt, sample 30 of 30 | schematic, quadrature testbench |
| power | at most 40 mW | 27.5 mW | tt | schematic, loop testbench, ten reference cycles after loop closure |
| lock_count | 0 cycles | 0 | tt, slow, fast | schematic, loop testbench, ten reference cycles started in lock |
| lock_sign | 1 | 1 | tt, slow, fast | schematic, loop testbench |
| lock_typical, lock_corners | at most 1000 ns | not measured | | the settling run is not in CI (see below) |
| ref_spur, timing_alignment | -40 dBc, 6 ps | not measured | | the injection testbench is not in CI (see below) |
| loop_bandwidth, phase_margin, jitter, relock, cold_start, model_agreement | | not measured | | the model is not built yet |
| logic_bench, logic_reset, logic_setup, logic_hold, logic_route | | not measured | | the logic and its flow are not built yet |

The loop testbench finds the band code by the logic's binary search at vctrl = vdd/2 and the preset
vctrl by secant steps on short transients of the whole top cell, calibrates the delay code, the
divider release and the reference phase from one run with the pfd held, then closes the loop with the
reference moved 50 ps late. In the ten checked cycles the fb offset moves from -47.7 to -15.2 ps at
tt, from -53.7 to -14.7 ps at slow, and from -45.9 to -43.3 ps at fast. At fast the injection pulls
back only slowly, which the settling run still has to show. Supply power in these cycles is 26.2 mW
at slow and 28.6 mW at fast.

Block testbenches (schematic, run by hand through the project runner at tt, slow and fast) give
these further figures. The injection strength gamma is 0.092, 0.072 and 0.107 with pulses of 18.6,
23.9 and 14.7 ps (gamma testbench), so slow misses 0.08 and fast misses 15 ps. The delay line is
monotonic with a range of 173, 215 and 139 ps. The pump's Icp times R stays within 4.6 % of tt. With
the envelope detector and dividers running, the loop testbench reads Kvco 352, 331 and 346 MHz/V at
its operating point, above the 300 MHz/V that the loop budget assumed, while the bank testbench
(estimated tank loads) reads 203 to 270 MHz/V.

### Run times

| run | CPU |
|---|---|
| whole top cell on transistors | about 9 CPU s a simulated ns, about 20 ms a time step |
| loop testbench (band search, one calibration run, ten closed cycles) | 34 to 37 CPU min a corner |
| bank testbench | about 2.5 CPU min a corner |
| quadrature testbench | about 25 CPU s a mismatch sample, 30 samples |
| sizing tables (make tables-check) | 85 s |
| .ci/run on a clean clone, 8 cores | 51 min, of which `signoff run` 46 min |

The plan budgeted 1 ms a time step, so two runs from the specification stay outside CI. The settling
run of the whole transistor loop (`make loop`, about 650 ns of simulation) takes about 100 CPU minutes
at tt and has not been run yet. The injection testbench (`make injection`) plans about 540 CPU
minutes a corner on transistors. It ran end to end only on behavioural blocks, with the behavioural
threshold's average shortened in a scratch copy, and on transistors at tt it stopped at its check that
the PLL alone holds fb. Both rows stay open in signoff/pending.

### Bring-up

The loop was first closed with every block behavioural (model/behavioural/, same ports). That loop
locked 394 ns after the 50 ps step (behavioural run, not a transistor figure). Each group of blocks was
then put on transistors alone in the otherwise behavioural loop: bias, pump and pfd, reference path,
fb chain, output buffer with the quadrature divider. Each kept 32 cycles a reference cycle and the
right correction sign. The envelope detector group against the behavioural tank stopped at the first
time point, and runs in the all-transistor loop. Failures met on the way are in doc/failures.rst.

## Use

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 PDK under `$PDK_ROOT`,
Python 3.11 with the packages in requirements.txt, and `signoff`, the project's sign-off command.
Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is listed in signoff/pending with its reason.

| command | what it does |
|---|---|
| `make loop` | the whole transistor loop at the typical corner settling after a 50 ps reference step, printing lock time and power and writing doc/plots/lock_tt.png |
| `make check` | the tests, the sizing tables rebuilt and compared, and `signoff run` on every configuration |

`make bank`, `make quadrature` and `make loop-check` run one signoff testbench at one corner
(`CORNER=slow` or `CORNER=fast` changes it), and `make plots` redraws the tuning curves. `make blocks`
runs the block testbenches in benches/blocks/ through the project runner
(`python3 -m lastide.spice DECK --corner NAME --cells LIST`).

## Repository

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file, lastide.sp on top, and the coil's pi model |
| benches/ | signoff testbenches and the scripts that drive them; block testbenches in blocks/ |
| model/ | behavioural blocks with the transistor blocks' ports, used to close the loop first |
| lastide/ | measurement package (waveforms, edges, spectrum, quadrature, lock) and the ngspice runner |
| sizing/ | gm/ID, npn and CML delay tables and the scripts that generate them |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest, cases/, fixtures/ and faults/ |
| doc/ | design review, failure notes and plots |
