# Lastide

Lastide is a clock generator IP for mixed-signal SoCs on IHP SG13G2. It is a subharmonically
injection-locked PLL: a charge-pump loop with N = 32 sets the free-running frequency of an npn13G2
LC oscillator, and every rising edge of the 245 to 255 MHz reference is injected into the tank as a
short pulse, which suppresses the oscillator's noise far beyond the loop bandwidth. An envelope
detector sees the amplitude dip that a misplaced pulse leaves in the tank, and the injection delay is
set where the dips vanish. The IP gives 7.84 to 8.16 GHz and, through a CML divide-by-2, 3.92 to
4.08 GHz in I and Q. The HBT and CML blocks run from 1.5 V, the CMOS from 1.2 V.

```
 ref ──ref_buffer──┬──────────────────────────────── pfd ── charge_pump ── loop_filter ── vctrl
                   │ CML                              ▲ fb                                 │
                   └─ delay_line ── pulse_generator ══╪══> tank <── coil                   │
                       d[5:0]                         │    vco + cap_bank b[4:0] <─────────┘
                                                      │     ├─ output_buffer ──> out8p/n
             envelope_detector ── threshold ── comparator ── flag
                                                      │     └─ iq_divider ──> ip/in, qp/qn
                                                      └── tspc_div2 x3 ── cml_to_cmos ── cml_divider
```

## Results

RESULTS_TABLE

## Use

The tools this project needs are ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3.11 with the packages in requirements.txt, and `signoff`, the project's
sign-off command. Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is listed in signoff/pending with its reason.

On a fresh machine:

| command | what it does |
|---|---|
| `make loop` | the closed transistor loop at the typical corner, printing lock time and power, and writing doc/plots/lock.png |
| `make check` | the tests, the sizing tables rebuilt and compared, and `signoff run` on every configuration |

`make bank`, `make quadrature`, `make injection` and `make loop` run one testbench at one corner
(`CORNER=slow` or `CORNER=fast` to change it). `make blocks` runs the block testbenches in
benches/blocks/ with the project runner (`python3 -m lastide.spice DECK --corner NAME`).

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file, with lastide.sp on top and the coil's pi model |
| benches/ | signoff testbenches and the scripts that drive them; block testbenches in blocks/ |
| model/ | behavioural blocks used to close the loop before the transistor blocks existed |
| lastide/ | measurement package (waveforms, edges, spectrum, quadrature, lock) and the runner |
| sizing/ | gm/ID, npn and CML delay tables and the scripts that build them |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest, cases/, fixtures/ and faults/ |
| doc/ | design review, failure notes and plots |
