# Package channel

`stripline_25mm.sp` is generated. Remake it with `python3 channel/generate.py` from the repository root.

The generator models a 25 mm organic-package stripline as an RLGC ladder of R, L, C and K elements only,
with plain values (the package does not follow the die's corner). Per metre of one line:

- R(f) = R_dc · sqrt(1 + f/f_skin) / (1 + (f/f_sat)²)^¼ with R_dc = 0.4 Ω/mm (10 Ω over 25 mm),
  f_skin = 10 MHz and f_sat = 0.64 GHz, so R rises like sqrt(f) and levels at 80 Ω over 25 mm.
  It is realised by R_dc in series with four parallel R–L branches whose steps match R(f) at their
  corners and at the level, which also gives the internal inductance that goes with it.
- G(f) = 2πf · C · tanδ with tanδ = 0.015, from three series R–C branches to the reference
  (corners 1, 5 and 25 GHz, within 4 % from 1 to 20 GHz).
- L and C give Z0 = 50 Ω and ε_eff = 3.8 at 6 GHz (163 ps) once the branches' own inductance and
  capacitance are counted.
- Neighbours couple by k = 0.05 in both L (K elements) and C. Second neighbours couple by k² in L only,
  as in a homogeneous stripline, where forward crosstalk cancels. The dielectric branches sit on the
  capacitance to the reference only.

R_dc is set by the 136 mV DC swing at the RX pad, and f_sat by the loss at 6 GHz and the tail of the
pulse. Neither comes from a cross-section. Below about 1.5 GHz R exceeds ωL, so the trace behaves as an
RC line, and that diffusion gives the slow tail of the pulse response. With R rising like sqrt(f) all
the way to 6 GHz, a loss of 7.25 dB would leave post-cursors 2 to 16 at only about 17 % of the cursor.

The ladder has 50 LC π-sections of 0.5 mm. The loss (R_dc, skin and dielectric branches) of every
5 sections is lumped into the middle one, because the loss varies slowly along the line while the LC
dispersion needs the short sections. Against the distributed line, S21 is within 0.02 dB at 6 GHz and
0.05 dB and 1° at 12 GHz, and the pad-to-pad pulse is within 1.7 % of the cursor at every UI sample.

| subcircuit | ports | elements |
|---|---|---|
| `stripline3` | `in_a in_v in_b out_a out_v out_b ref` (victim `v` in the middle) | 1005 |
| `stripline2` | `in_p in_n out_p out_n ref` (forwarded-clock pair) | 603 |

`vetra.channel` runs the S21 and pulse benches in `benches/channel/` and gives `channel_loss_db` and
`channel_tail_pct`: `python3 -m vetra.channel --figures doc/figures`.
