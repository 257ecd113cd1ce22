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
| PRBS7 errors through the transistor lane | 0 of 165 bits tt, 0 of 158 ss_hot, 0 of 165 ss_cold; ff lanes do not run | 0 of at least 127 bits at every corner | schematic | `lane` bench |
| Summer-output eye height and width | 152 mV and 0.78 UI tt, 121 mV and 0.76 UI ss_hot, 200 mV and 0.79 UI ss_cold | 40 mV and 0.3 UI at the slow corners | schematic | `lane` bench |
| Residual post-cursors 2 to 16, per cursor | 3.4 % tt, 5.8 % ss_hot, 5.4 % ss_cold | at most 10 % at the slow corners | schematic | `lane` bench |
| Same, RC taps' gains at zero | 32.4 % tt | reported | schematic | `make lane-rc-off` |
| Energy per bit | 0.89 pJ tt | at most 2.4 pJ at tt | schematic | `lane` bench |
| Model against transistors, summer eye height | 13.1 % tt, 25.0 % ss_hot, 12.7 % ss_cold | within 20 % | model and schematic | `lane` bench |
| Channel loss at 6 GHz | 7.24 dB | 7.0 to 7.5 dB | channel model | `lane` and `model` benches, tt |
| Channel post-cursors 2 to 16, per cursor | 37.7 % | at least 30 % | channel model | `lane` and `model` benches, tt |
| Summer-output eye height, model, codes fitted on the block runs | 172 mV tt, 151 mV ss_hot, 226 mV ss_cold | reported | model on transistor block runs | `lane` bench |
| Same with the RC taps off | 144 mV tt, 124 mV ss_hot, 187 mV ss_cold | reported | model on transistor block runs | `lane` bench |

The lane figures are from the `lane` bench of CI's `signoff run` on a clean clone of this version;
the datasheet gives them with their caveats, and the block figures at all five corners. The front
end is linear, so the RC taps' work shows: with their gains at zero the tt lane's residual is
32.4 %, against 3.4 % with them. The residual figures meet the row. On the CI lanes' 158 to 165
samples the fit's noise floor is above a third of the limit, so the slow lanes were also run with
288 bits outside CI, where the floor is 2.7 and 2.8 % and the residual 5.4 % at both slow corners
(datasheet). At ss_hot the model overestimates the transistor eye by a quarter, because it still takes
its pulse from an all-zero baseline. At ff_hot and ff_cold no phase code reaches the sampling
point, so those lanes do not run. Every row that is not met or not built stands in
`signoff/pending` with its reason, and CI prints that list.

## How to run

Two commands do all of the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make lane` | the typical-corner lane: block runs, model codes, the transistor lane, its figures and the eye plot (`build/runs/lane/tt`, `doc/figures/lane_eye_tt.png`) |
| `make check` | the project's tests (pytest) |

Other targets: `make model` (block runs, the model and its bathtub plot at `CORNER`,
`doc/figures/bathtub_CORNER.png`), `make lane-rc-off` (the same
lane with the RC taps' gains at zero, after `make lane`, and the plot of the post-cursors of both,
`doc/figures/lane_tail_tt.png`), `make blocks` (every block bench at every corner), `make channel` (regenerates the channel netlist),
`make figures` (channel plots) and `make signoff`. `CORNER=ss_cold make lane` runs another corner.

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with the pinned
packages of `requirements.txt`, and `signoff`, the project's sign-off tool. `.ci/run` installs the
Python packages, runs `make check`, then `signoff run signoff/vetra.toml` and prints
`signoff/pending`. Only a last line that reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, which CI prints. On a clean clone of this version
`.ci/run` took 50 min 56 s on eight cores, most of it the three transistor lanes at 6.6 to 9.1 CPU s
a simulated bit each.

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
poles, the error-slicer level) come from the model by least squares: the post-cursors of the front
end's response, taken at the corner's block runs, are fitted with the h1 tap and the two RC states
over every phase code and pole code, and the codes that open the model's eye widest are kept. The
logic's training will replace this.
