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

RESULTS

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
