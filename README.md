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

@RESULTS_TABLE@

These figures are from the `lane` bench of the CI run on a clean clone of commit @COMMIT@, which
ended in SIGNOFF OPEN (exit 0); the RC-off lane figures are from earlier versions, as marked. The
lane bench makes its own block runs and prints every model figure before its lane, and the model's
figures above come from it. The datasheet gives every figure with its caveats. Every row that is
not met or not built stands in `signoff/pending` with its reason, and CI prints that list.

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

The whole run took @WALL@ minutes of wall time on 8 cores. The lane deck costs @LANE_RANGE@
CPU s at the five corners in this run, against its budget of 1000 s with at least 127 bits
compared; with two benches on the machine the tt and ss_cold decks cost 987 and 969 s, so a run's
CPU time grows by about a tenth when eight benches share the eight cores. The block runs cost
@BLOCKS_RANGE@ CPU s a corner against 300 s. At each corner the two front-end runs take about
390 s each (1240 devices over 110 UI: the TX slice's start and the windows of the four flipped
bits), the tap run about 230 s (2916 devices for 33 UI, its length set by the slow tap's tail),
the slicer run 70 s, the clock run 50 s (100 s more at ss_hot, where it runs again to 6.4 ns) and
the wake run 12 to 35 s. Both benches make them, so the block runs take @BLOCK_MIN@ of the
@CI_CPU@ CPU minutes, and those of the `model` bench alone (@MODEL_BLOCK_MIN@ minutes) are about
what takes CI past the 180 CPU minutes set for this stage of the work. The lane decks take
@LANE_MIN@ minutes. A lane deck holds 2023 devices at 83.5 time points a UI and 3.4 Newton
iterations a point, with 81 % of its CPU in model evaluation. Devices that could still go are the
unloaded legs of the TX and clock bias cells (160 devices, 8 % of the deck) and the level DACs of
the two data slicers (70), which the plan gives to the error slicer only. On 2 cores this run
would take about @TWO_CORE@ minutes, past CI's limit of 120, and the plan's 332 CPU minutes with
every bench would not fit 2 cores either.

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
