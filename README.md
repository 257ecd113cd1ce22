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
  -> tx_mux2 x4 -> tx_mux2 x2 -> tx_mux2hr -> tx_driver ==== stripline 25 mm ==== rx_term -> rx_s2d -+-> rx_summer E -> rx_dslicer E +-> cml_latch -> rx_c2c -> rx_demux 1:4
      1.5 GHz        3 GHz         6 GHz      6 mA, pad     + 2 aggressors       pad       trim    |     ^  ^  ^      rx_slicer X -|-> cml_latch -> rx_c2c -> rx_demux 1:4
  clkdiv2 <- clkdiv2 <- 6 GHz TX clock                                                              +-> rx_summer O -> rx_dslicer O +-> cml_latch -> rx_c2c -> rx_demux 1:4
  6 GHz -> tx_driver ==== clock pair ==== rx_ckrcv -> rx_clkbuf (phase trim) -> clk0, clk180 ; cku -> clkdiv2 x3 -> 3, 1.5 GHz, 750 MHz
  h1: slicer E -> summer O, slicer O -> summer E.  rx_rctap fast and slow: clocked 2:1 of the even and odd decisions, into both summers.
```

## Results

| figure | value | limit | from | run |
|---|---|---|---|---|
| PRBS7 errors through the transistor lane, aggressors on PRBS9 and PRBS11 | 0 of 144 bits tt, 0 of 136 bits ss_hot, 0 of 144 bits ss_cold, 0 of 136 bits ff_hot, 0 of 136 bits ff_cold | 0 of at least 127 bits at every corner | schematic | `lane` bench |
| Summer-output eye height and width | 139 mV and 0.65 UI tt, 131 mV and 0.78 UI ss_hot, 199 mV and 0.73 UI ss_cold, 76 mV and 0.73 UI ff_hot, 131 mV and 0.85 UI ff_cold | 40 mV and 0.3 UI at the slow corners | schematic | `lane` bench |
| Residual post-cursors 2 to 16, per cursor | 5.9 % tt, 6.9 % ss_hot, 6.4 % ss_cold, 9.1 % ff_hot, 7.5 % ff_cold; the fit's floor 2.9 to 9.4 %, so not evidence yet | at most 10 % at the slow corners | schematic | `lane` bench |
| Same, RC taps off | 31.4 % tt, 33.0 % ss_hot, 35.1 % ss_cold (earlier versions, PRBS7 aggressors, codes chosen again without the taps) | reported | schematic | `vetra.bench lane --rc-off`, see the datasheet |
| Energy per bit | 0.90 pJ tt | at most 2.4 pJ at tt | schematic | `lane` bench |
| Model against transistors, summer eye height | 1.2 % tt, 4.8 % ss_hot, 2.1 % ss_cold, 13.5 % ff_hot, 2.8 % ff_cold | within 20 % | model and schematic | `lane` bench |
| Timing margin at 1e-12, 1 mV rms and 1 ps rms, PRBS15 | 0.11 UI tt (trained phase 78, against 62 and 0.38 UI in the CI run of ffaf6ee), 0.28 UI ss_hot, 0.21 UI ss_cold, 0.14 UI ff_hot, 0.26 UI ff_cold; with the RC gains at zero 0.06 tt, 0.15 ss_hot, 0.15 ss_cold, 0.05 ff_hot, 0.07 ff_cold | at least 0.1 UI | model | model stage of the `lane` bench |
| Summer-output eye height, PRBS15 | 130 mV tt, 115 mV ss_hot, 178 mV ss_cold, 79 mV ff_hot, 127 mV ff_cold; with the RC gains at zero 93 tt, 82 ss_hot, 127 ss_cold, 50 ff_hot, 85 ff_cold | reported | model | model stage of the `lane` bench |
| Wake from idle to error-free, trained codes held | 36 word clocks at every corner (the RTL's idle and wake on the model, worst of 16 held states, 32 word clocks of it the bias wait `WAKE_WAIT`) | at most 64 | model (RTL in Icarus) | model stage of the `lane` bench |
| Errors at 14 Gb/s, of 131 048 bits | 0 tt, 12 ss_hot, 0 ss_cold, 0 ff_hot, 0 ff_cold (least-squares codes, as the RTL trains at 12 Gb/s only) | stretch, 0 | model | model stage of the `lane` bench |
| Summer-output eye height, PRBS7, RC gains at zero | 116 mV tt, 100 mV ss_hot, 157 mV ss_cold, 71 mV ff_hot, 114 mV ff_cold | reported | model | model stage of the `lane` bench |
| Skew between the latch clock phases, legs 6 ps apart | 0.51 ps tt, 1.02 ps ss_hot, 0.54 ps ss_cold, 0.56 ps ff_hot, 0.40 ps ff_cold | at most 3 ps | schematic | `skew` bench |
| Logic bench | 14 cases run, 0 failures, 0 unknown outputs, `lms_timeout` flagged 1, `cal_timeout` flagged 1 | at least 6 cases, 0 failures, 0 unknown outputs, each time-out flagged at least once | model (RTL in Icarus) | `logic` bench |
| Offset left at a slicer decision after calibration, typed stage offsets | 2.0 mV | at most 10 mV (the configuration's own row) | model (RTL in Icarus) | `logic` bench, case `calibration_known_offsets` |
| Slicer offset after trim, 10 mV on every transistor, 30 fixed seeds at tt | 15.1 mV worst over the 24 seeds that calibrate (error path 9.7 mV, even 8.5 mV); 6 end in `cal_timeout`, 4 of them at the error slicer's trim end (before trim 132.3 mV) | at most 10 mV worst case | schematic | offset bench on commit 60dace8, outside CI, not met (pending) |
| Channel loss at 6 GHz | 7.24 dB | 7.0 to 7.5 dB | channel model | `lane` and `model` benches, tt |
| Channel post-cursors 2 to 16, per cursor | 37.7 % | at least 30 % | channel model | `lane` and `model` benches, tt |

These figures are from the `lane`, `skew` and `logic` benches of the CI run on a clean clone of
commit 88e5cd3, which ended in SIGNOFF OPEN (exit 0): every row was met or stands in the pending
list. Later commits change documents only. The CI run of ffaf6ee, before the logic's second error
walk in the summer step, had the same circuits. Its lane at tt trained to phase 62 with 0.38 UI of
timing margin, while the run of 88e5cd3 trained to phase 78 with 0.11 UI, which is the training's
known scatter between two phases (see the pending list). The RC-off lane figures are from earlier versions, as marked. The model's RC-off rows keep the trained codes and set only the two RC gains to 0 (same
phase and h1). The lane bench makes its own block runs, trains the RTL on the model, prints every
model figure before its lane and runs the lane with the trained codes, and the model's figures
above come from it. The datasheet gives every figure with its caveats. Every row that is
not met or not built stands in `signoff/pending` with its reason, and CI prints that list.

## How to run

Two commands do all of the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make lane` | the typical-corner lane: block runs, the RTL's training on the model, the transistor lane with its codes, its figures and the eye plot (`build/runs/lane/tt`, `doc/figures/lane_eye_tt.png`) |
| `make check` | the project's tests (pytest) |

Other targets: `make model` (block runs, the model and its bathtub plot at `CORNER`,
`doc/figures/bathtub_CORNER.png`), `make lane-rc-off` (the same
lane with the RC taps' gains at zero, after `make lane`, and the plot of the post-cursors of both,
`doc/figures/lane_tail_tt.png`), `make blocks` (every block bench at every corner), `make channel` (regenerates the channel netlist),
`make figures` (channel plots), `make logic` (every case of the logic bench), `make trace` (one
training at tt and its trace, `doc/figures/training_tt.png`), `make mismatch` (200 lanes with
drawn offsets, trained by the RTL on the tt model, not part of CI), `make crossed` (each block's shortest bench at seven crossings of supply, temperature and passives, not part of CI, about 3200 CPU s), `make drift` (the RTL trained at one end of the temperature range, its codes held and tracked at the other, at both slow and both fast corners, model, not part of CI, about 700 CPU s), `make lint` (Icarus and Yosys
read the RTL; `make check` runs it first), `make offset` (the offset bench at `CORNER`: 30 mismatch seeds calibrated by the RTL on the transistors, not in CI yet, 25 to 33 CPU minutes at tt), `make sensitivity` (each transistor's share of one stage's offset, `STAGE` and `CORNER`) and `make signoff`. `CORNER=ss_cold make lane` runs another corner.

Both benches print each ngspice run's start, end and CPU seconds as it happens, and the lane
prints how many nanoseconds of its 15.9 it has simulated every 2 ns, so a run can be followed
(a lane corner took 29 to 33 CPU minutes in all in the CI run of 30ef87d).

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog 12 or later,
Yosys with `read_slang`, Python 3.11 with the pinned packages of `requirements.txt` (cocotb 2.1.0
among them), and `signoff`, the project's sign-off tool. `.ci/run` installs the
Python packages and Icarus where it is missing, runs `make check`, then `signoff run signoff/vetra.toml`, prints the CPU minutes
of the whole run and then `signoff/pending`. Only a last verdict line that reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which CI prints.

## CPU time

CI has 120 minutes on the submitting machine, which has 8 cores today and may have 2. Each bench
makes its own block runs, so the `model` and `lane` benches both make them at every corner. The
table gives the CPU time that each bench spent in the CI run on a clean clone of commit
88e5cd3 (ngspice's and Icarus's own time from the children's rusage, with the Python around it),
beside the budget of the architecture plan. Benches that are not built or not in CI yet stand at
their budget.

| run (CPU minutes) | tt | ss_hot | ss_cold | ff_hot | ff_cold | total | budget |
|---|---|---|---|---|---|---|---|
| `make check` and the installs before it | | | | | | 1.5 | 2 |
| `model` bench | 13.8 | 15.6 | 14.4 | 14.4 | 13.0 | 71 | 40 |
| of which block runs | 12.9 | 14.5 | 13.3 | 13.4 | 12.1 | 66 |  |
| of which the RTL's training | 0.3 | 0.5 | 0.4 | 0.4 | 0.3 | 1.9 |  |
| `lane` bench | 28.6 | 29.8 | 29.6 | 30.2 | 30.9 | 149 | 125 |
| of which block runs | 14.6 | 16.1 | 15.2 | 15.8 | 15.8 | 78 |  |
| of which the RTL's training | 0.3 | 0.5 | 0.4 | 0.4 | 0.3 | 1.9 |  |
| of which the lane deck | 13.1 | 12.6 | 13.5 | 13.4 | 14.1 | 67 |  |
| `logic` bench (no corners; fourteen cases) | | | | | | 1.9 | 5 |
| `skew` bench | 2.8 | 2.7 | 3.0 | 2.3 | 2.4 | 13 | 10 |
| `rctap_crossed` bench (ff_hot and ff_cold only, passives turned to 1.15) | | | | 2.2 | 2.0 | 4.2 | |
| offset bench (built, not in the configuration yet; 49 to 66 CPU s a seed at tt outside CI, 25 to 33 for 30 seeds) | | | | | | | 60 |
| idle bench (not built) | | | | | | | 15 |
| flow (not built) | | | | | | | 10 |
| faults: model and skew benches at five corners, logic, flow (not built) | | | | | | | 65 |
| whole CI run, as `.ci/run` printed it | | | | | | 241 | 332 |

The whole run took 33 minutes of wall time on 8 cores with nothing else running, so on 2 cores
it would take about 120 minutes, at CI's limit. The same parts cost less or more with how many
runs share the machine: the block runs cost 726 to 965 CPU s a corner here and 647 to 825 in the
CI run of ffaf6ee (same circuits, 219 CPU minutes in all), against a budget of 300 s, the lane deck
754 to 845 CPU s (4.0 to 4.4 CPU s a simulated bit) here and 813 to 944 there against its 1000,
and the skew bench 139 to 182 CPU s here and 109 to 119 there against 120. The data slicer cell has
61 devices against the old slicer's 112, and in the CI run of 30ef87d, before it, the lane deck
cost 892 to 1024 CPU s and the whole run 239 CPU minutes. Run alone or a few at a time, the same
decks cost less: the lane benches of 9e4062d, three and then two corners at once beside other work,
spent 591 to 675 CPU s on their block runs and printed 3.4 CPU s a simulated bit at ff_hot.

## Where things are

| folder | contents |
|---|---|
| `cells/` | one leaf block a file, as a SPICE subcircuit; `cells/levels/` holds the TX and RX slices |
| `cells/behavioural/` | the behavioural stand-ins that the lane first closed on (not used by any signed-off bench) |
| `channel/` | the RLGC ladder generator and the netlist it wrote |
| `benches/` | block benches (plain ngspice decks) and the channel benches |
| `rtl/` | the training logic in SystemVerilog, one module a file (`vetra_tx`, `vetra_rx` and their parts) |
| `logic/` | the cocotb bench of the logic, its bench-only top, and the model's parameter files of tt, ss_hot and ss_cold that it trains on (written by `python3 -m vetra.corner_file`) |
| `vetra/` | the bench script, block runs, the model, the stream model that the RTL trains on, the training runner, measurements and plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures and figures |
| `tests/` | pytest tests; inputs written by the project are in `tests/cases/` |

The codes that the transistor lane uses come from the RTL. At each corner the `model` and `lane`
benches write the model's parameters from their own block runs, and `vetra_rx` calibrates the
slicers, summers and S2D, searches the phase, aligns the word and adapts h1, the two RC gains and the
data level by sign-sign LMS on that model, through cocotb on Icarus. The lane then runs with the
codes that the RTL holds when it reports "trained". A least-squares fit of the taps on the model's
pulse is kept only as the yardstick of the logic bench's eye check and for the model's 14 Gb/s
stretch figure, for which the RTL is not trained. `doc/logic.rst` describes the logic.
