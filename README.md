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
| PRBS7 errors through the transistor lane | 0 of 165 bits tt, 158 ss_hot, 165 ss_cold, 165 ff_hot, 158 ff_cold | 0 of at least 127 bits at every corner | schematic | `lane` bench |
| Summer-output eye height and width | 153 mV and 0.71 UI tt, 129 mV and 0.76 UI ss_hot, 196 mV and 0.82 UI ss_cold, 97 mV ff_hot, 149 mV ff_cold | 40 mV and 0.3 UI at the slow corners | schematic | `lane` bench |
| Residual post-cursors 2 to 16, per cursor | 3.8 % tt, 3.8 % ss_hot, 3.8 % ss_cold (datasheet for the others) | at most 10 % at the slow corners | schematic | `lane` bench |
| Same, RC taps off | 31.4 % tt, 33.0 % ss_hot, 35.1 % ss_cold | reported | schematic | `make lane-rc-off`, `vetra.bench lane --rc-off` |
| Energy per bit | 0.9 pJ tt | at most 2.4 pJ at tt | schematic | `lane` bench |
| Model against transistors, summer eye height | 5.1 % tt, 1.0 % ss_hot, 1.6 % ss_cold, 3.6 % ff_hot, 1.6 % ff_cold; with the RC taps off 17.9 % tt, 17.9 % ss_hot, 11.9 % ss_cold | within 20 % | model and schematic | `lane` bench |
| Timing margin at 1e-12, 1 mV rms and 1 ps rms | 0.16 UI tt, 0.24 ss_hot, 0.25 ss_cold, 0.35 ff_hot, 0.20 ff_cold | at least 0.1 UI | model | model stage of the `lane` bench |
| Wake to error-free, codes held | 20 word clocks tt, 25 ss_hot, 27 ss_cold, 15 ff_hot, 17 ff_cold | at most 64 | model | model stage of the `lane` bench |
| Errors at 14 Gb/s | 0 of 131 048 bits at tt and ss_hot, 1 at ss_cold, ff_hot and ff_cold | stretch, 0 | model | model stage of the `lane` bench |
| Summer-output eye height, model, RC taps off | 119 mV tt, 101 mV ss_hot, 156 mV ss_cold, 78 mV ff_hot, 123 mV ff_cold | reported | model | model stage of the `lane` bench |
| Channel loss at 6 GHz | 7.24 dB | 7.0 to 7.5 dB | channel model | `lane` and `model` benches, tt |
| Channel post-cursors 2 to 16, per cursor | 37.7 % | at least 30 % | channel model | `lane` and `model` benches, tt |

These figures are from the `lane` bench of the CI run on a clean clone of commit 94da75c, which
ended in SIGNOFF OPEN (exit 0); the RC-off figures at ss_hot and ss_cold are from separate runs of
`python3 -m vetra.bench lane --rc-off` named in the datasheet. The lane bench prints every model
figure before its lane, and the model's figures above come from it (the `model` benches of that
run gave the same). The datasheet gives every figure with its caveats. Every row that is not met or not built
stands in `signoff/pending` with its reason, and CI prints that list.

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

Both benches print each ngspice run's start, end and CPU seconds as it happens, and the lane
prints how many nanoseconds of its 15.9 it has simulated every 2 ns, so a run can be followed
(a lane corner takes about 35 CPU minutes in all).

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with the pinned
packages of `requirements.txt`, and `signoff`, the project's sign-off tool. `.ci/run` installs the
Python packages, runs `make check`, then `signoff run signoff/vetra.toml`, prints the CPU minutes
of the whole run and then `signoff/pending`. Only a last verdict line that reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which CI prints.

## CPU time

CI has 120 minutes on the submitting machine, which has 8 cores today and may have 2. Each bench
makes its own block runs, so the `model` and `lane` benches both make them at every corner. The
table gives the CPU time that each bench spent in the CI run on a clean clone of commit
@COMMIT@ (ngspice's own time from the children's rusage, with the Python around it), beside the
budget of the architecture plan. Benches that are not built yet stand at their budget.

@CPU_TABLE@

@CPU_TEXT@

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
