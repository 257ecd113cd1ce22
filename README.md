# VETRA

VETRA is a 12 Gb/s single-ended die-to-die data slice for chiplets on an organic package, designed
on the ASAP7 predictive 7 nm FinFET kit (LVT devices, 0.70 V ±5 %, −40 to 125 °C). It is one bit of a
16-bit interface with a forwarded 6 GHz half-rate clock. The receiver compares the pad against a
reference taken from the clock legs and equalises the 25 mm package trace with a half-rate IIR
decision-feedback equaliser: a direct h1 tap cancels the first post-cursor, and two clocked RC taps,
whose poles are register codes and whose gains are adapted, cancel the long exponential tail that the
thin resistive trace leaves. Every block of the lane is a hand-written transistor netlist in
`cells/`, simulated in ngspice with the kit's BSIM-CMG models.

## Block diagram

```
 TX slice (cells/levels/tx_slice.sp)                       package                RX slice (cells/levels/rx_slice.sp)
 d[7:0] 1.5 GHz                                                                      vref (average of the clock legs)
  -> tx_mux2 x4 -> tx_mux2 x2 -> tx_mux2hr -> tx_driver ==== stripline 25 mm ==== rx_term -> rx_s2d -+-> rx_summer E -> rx_slicer E -+-> cml_latch -> rx_c2c -> rx_demux 1:4
      1.5 GHz        3 GHz         6 GHz      6 mA, pad     + 2 aggressors       pad       trim    |     ^  ^  ^      rx_slicer X -|-> cml_latch -> rx_c2c -> rx_demux 1:4
  clkdiv2 <- clkdiv2 <- 6 GHz TX clock                                                              +-> rx_summer O -> rx_slicer O -+-> cml_latch -> rx_c2c -> rx_demux 1:4
  6 GHz -> tx_driver ==== clock pair ==== rx_ckrcv -> rx_clkbuf (phase trim) -> clk0, clk180 ; cku -> clkdiv2 x3 -> 3, 1.5 GHz, 750 MHz
  h1: slicer E -> summer O, slicer O -> summer E.  rx_rctap fast and slow: clocked 2:1 of the even and odd decisions, into both summers.
```

## Results

| figure | value | limit | from | run |
|---|---|---|---|---|
| PRBS7 errors through the transistor lane | 0 of 159 bits tt, 0 of 140 ss_hot, 0 of 163 ss_cold; ff lanes do not run | 0 of at least 127 bits at every corner | schematic | `lane` bench |
| Summer-output eye height and width | 232 mV and 0.75 UI tt, 170 mV and 0.61 UI ss_hot, 267 mV and 0.69 UI ss_cold | 40 mV and 0.3 UI at the slow corners | schematic | `lane` bench |
| Residual post-cursors 2 to 16, per cursor | 10.1 % tt, 9.6 % ss_hot, 13.0 % ss_cold | at most 10 % at the slow corners | schematic | `lane` bench |
| Energy per bit | 0.90 pJ tt | at most 2.4 pJ at tt | schematic | `lane` bench |
| Model against transistors, summer eye height | 10.0 % tt, 10.0 % ss_hot, 10.9 % ss_cold | within 20 % | model and schematic | `lane` bench |
| Channel loss at 6 GHz | 7.24 dB | 7.0 to 7.5 dB | channel model | `lane` and `model` benches, tt |
| Channel post-cursors 2 to 16, per cursor | 37.7 % | at least 30 % | channel model | `lane` and `model` benches, tt |
| Summer-output eye height, model, codes fitted on the block runs | 208 mV tt, 187 mV ss_hot, 237 mV ss_cold | reported | model on transistor block runs | `lane` bench |
| Same with the RC taps off | 199 mV tt, 165 mV ss_hot, 234 mV ss_cold | reported | model on transistor block runs | `lane` bench |

The lane figures are from the `lane` bench of CI's `signoff run` on a clean clone of this version;
the datasheet gives them with their caveats. The summer's main pair still limits, so the eye
heights are those of a partly limiting stage, and the residual figure, fitted on so few bits, is
mostly the fit's own noise and stays pending. At ff_hot and ff_cold no phase code reaches the
sampling point, so those lanes do not run. The model's eye is a first cut fitted on block runs,
with no noise, jitter or slicer timing, and is not a transistor result. Every row that is not met
or not built stands in `signoff/pending` with its reason, and CI prints that list.

## How to run

Two commands do all of the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make lane` | the typical-corner lane: block runs, model codes, the transistor lane, its figures and the eye plot (`build/runs/lane/tt`, `doc/figures/lane_eye_tt.png`) |
| `make check` | the project's tests (pytest) |

Other targets: `make model` (block runs and the model at `CORNER`), `make lane-rc-off` (the same
lane with the RC taps' gains at zero, after `make lane`, and the plot of the post-cursors of both,
`doc/figures/lane_tail_tt.png`), `make blocks` (every block bench at every corner), `make channel` (regenerates the channel netlist),
`make figures` (channel plots) and `make signoff`. `CORNER=ss_cold make lane` runs another corner.

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with the pinned
packages of `requirements.txt`, and `signoff`, the project's sign-off tool. `.ci/run` installs the
Python packages, runs `make check`, then `signoff run signoff/vetra.toml` and prints
`signoff/pending`. Only a last line that reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, which CI prints. On a clean clone of this version
`.ci/run` took 57 min 37 s on eight cores (280 CPU minutes), most of it the three transistor lanes
at about 10 CPU s a simulated bit each.

## Where things are

| folder | contents |
|---|---|
| `cells/` | one leaf block a file, as a SPICE subcircuit; `cells/levels/` holds the TX and RX slices |
| `cells/behavioural/` | the behavioural stand-ins that the lane first closed on (not used by any signed-off bench) |
| `channel/` | the RLGC ladder generator and the netlist it wrote |
| `benches/` | block benches (plain ngspice decks) and the channel benches |
| `vetra/` | the bench script, block runs, the model, measurements and plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures and figures |
| `tests/` | pytest tests; inputs written by the project are in `tests/cases/` |

Until the training logic exists, the codes that the transistor lane uses (phase, h1, the RC gains and
poles, the error-slicer level) come from the first cut of the model, by least squares on the block
runs made at the same corner. The logic will replace this.
