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
| lock_typical | at most 1000 ns | 194.3 ns | tt | settling run of the fitted phase oscillator and toggle dividers, every other block on transistors (schematic) |
| lock_corners | at most 1000 ns | see below | tt, slow, fast | the same settling run at each corner |
| ref_spur, timing_alignment | -40 dBc, 6 ps | not measured | | the injection testbench is not in CI (see below) |
| model_agreement | at most 20 % | not measured | | the comparison with the ten transistor cycles is not built yet |
| loop_bandwidth, phase_margin, jitter, relock, cold_start | | not measured | | the model bench is not built yet |
| logic_bench, logic_reset, logic_setup, logic_hold, logic_route | | not measured | | the logic and its flow are not built yet |

The loop testbench finds the band code by the logic's binary search at vctrl = vdd/2 and the preset
vctrl by secant steps on short transients of the whole top cell, calibrates the delay code, the
divider release and the reference phase from one run with the pfd held, then closes the loop with the
reference moved 50 ps late. In the ten checked cycles the fb offset moves from -47.7 to -15.3 ps at
tt. These ten cycles give count_error, correction_sign and power_mw.

lock_ns comes from a second run of the same testbench, because the whole transistor loop costs about
9 CPU s a simulated nanosecond. In that settling run the tank, cap_bank, coil, output buffer and
divider chain are replaced by a phase oscillator (model/oscillator.va, built by OpenVAF) and three
toggles (model/divider.sp), and every other block of the loop stays on transistors: bias, reference
buffer, delay line, pulse generator, pfd, pump, filter and the reference divider. The oscillator is
fitted at each corner from runs of the whole transistor top cell in the same testbench. Its tuning
comes from the held band runs, and gamma, the quiet point and the tank's frequency under injection
come from the calibration run, whose pulses walk onto the tank's zero crossings after a code change.
The toggle delays come from the same run. At tt the fit gives gamma 0.065, Kvco 363 MHz/V and a tank
1.9 MHz slower with the injection on than in the held runs. A charge run of the model holds the
filter's integrating node and reads the pump's static offset (-32.9 ps at tt), and the settling run
starts with fb there and the pulses on the quiet point, then moves the reference 50 ps late when the
pfd is released. At tt the offset overshoots to +1.6 ps and is locked 194.3 ns after the step, with
a final offset of -30.0 ps (doc/plots/settling_tt.png). The lock criterion also requires the first
32 locked cycles to drift by at most 1 ps.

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
| settling top (phase oscillator and toggles, other blocks on transistors) | about 1 CPU s a simulated ns, about 10 ms a time step |
| loop testbench (band search, calibration, ten closed cycles, the model's charge and settling runs) | 71 CPU min at tt, about 55 min of it wall clock on two cores |
| bank testbench | about 2.5 CPU min a corner |
| quadrature testbench | about 25 CPU s a mismatch sample, 30 samples |
| sizing tables (make tables-check) | 85 s |
| .ci/run on a clean clone, 8 cores | see below |

The injection testbench (`make injection`) plans about 540 CPU minutes a corner on transistors. It ran
end to end only on behavioural blocks, with the behavioural threshold's average shortened in a scratch
copy, and on transistors at tt it stopped at its check that the PLL alone holds fb, so ref_spur and
timing_alignment stay open in signoff/pending. The whole transistor settling run (`make loop`) takes
about 100 CPU minutes at tt after the band search and calibration, and the target allows it four hours.

### Bring-up

The loop was first closed with every block behavioural (model/behavioural/, same ports). That loop
locked 394 ns after the 50 ps step (behavioural run, not a transistor figure). Each group of blocks was
then put on transistors alone in the otherwise behavioural loop: bias, pump and pfd, reference path,
fb chain, output buffer with the quadrature divider. Each kept 32 cycles a reference cycle and the
right correction sign. The envelope detector group against the behavioural tank stopped at the first
time point, and runs in the all-transistor loop. Failures met on the way are in doc/failures.rst.

## Use

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 PDK under `$PDK_ROOT`,
OpenVAF, Python 3.11 with the packages in requirements.txt, and `signoff`, the project's sign-off
command.
Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is listed in signoff/pending with its reason.

| command | what it does |
|---|---|
| `make loop` | the whole transistor loop at the typical corner settling after a 50 ps reference step, printing lock time and power and writing doc/plots/lock_tt.png (about two hours on one core) |
| `make settle` | the loop testbench as signoff runs it, with the model's settling run, writing doc/plots/settling_tt.png (about 55 minutes on two cores) |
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
| model/ | the phase oscillator (oscillator.va) with its tank loads, the toggle dividers, the settling top, the fit and settling scripts; behavioural blocks with the transistor blocks' ports in behavioural/, used to close the loop first |
| lastide/ | measurement package (waveforms, edges, spectrum, quadrature, lock) and the ngspice runner |
| sizing/ | gm/ID, npn and CML delay tables and the scripts that generate them |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest, cases/, fixtures/ and faults/ |
| doc/ | design review, failure notes and plots |
