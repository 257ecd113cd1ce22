"""Figures of the lane and model runs: summer-output eye, post-cursors and bathtub."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from vetra import lane, measure  # noqa: E402

UI = lane.UI


def eye_traces(t, v, instants):
    """Slices of v from one UI before to one UI after each sampling instant, on a common grid."""
    grid = np.linspace(-UI, UI, 161)
    traces = [np.interp(instant + grid, t, v) for instant in instants
              if instant - UI >= t[0] and instant + UI <= t[-1]]
    return grid, np.array(traces)


def plot_eye(run_dir, out_dir, corner="tt"):
    run_dir = Path(run_dir)
    summary = json.loads((run_dir / "summary.json").read_text())
    data = measure.read_wrdata(run_dir / "lane" / "lane.txt", lane.VECTOR_NAMES)
    vdd = float(np.max(data["clk0"][1]))
    first = summary["lane"]["compare_start"]
    figure, axis = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for phase, clock, color in (("e", "clk0", "tab:blue"), ("o", "clk180", "tab:orange")):
        t = data[clock][0]
        instants = measure.crossings(t, data[clock][1], vdd / 2)
        instants = instants[instants > first]
        diff = data[f"sum{phase}_p"][1] - data[f"sum{phase}_n"][1]
        grid, traces = eye_traces(t, diff, instants)
        for trace in traces:
            axis.plot(grid / UI, 1e3 * trace, color=color, linewidth=0.4, alpha=0.5)
    lane_figures = summary["lane"]
    axis.axvline(0, color="black", linewidth=0.8)
    axis.set_xlabel("time from the sampling instant (UI)")
    axis.set_ylabel("summer output, differential (mV)")
    axis.set_title(f"Transistor lane at {corner}: eye {lane_figures['eye_height_mv']:.0f} mV, "
                   f"{lane_figures['eye_width_ui']:.2f} UI", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    out = Path(out_dir) / f"lane_eye_{corner}.png"
    figure.savefig(out)
    plt.close(figure)
    return out


def plot_tail(with_rc, without_rc, out_dir, corner="tt"):
    """Post-cursors of the summer output fitted on the lane run, with and without the RC taps."""
    figure, axis = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for run_dir, label, color, shift in ((without_rc, "RC gains at zero", "tab:red", -0.2),
                                         (with_rc, "RC taps trained", "tab:blue", 0.2)):
        summary = json.loads((Path(run_dir) / "summary.json").read_text())
        fit = summary["residual_fit"]
        taps = np.array(fit["post_mv"] + fit["long_post_mv"]) / fit["cursor_mv"]
        lags = np.arange(1, taps.size + 1)
        axis.bar(lags + shift, 100 * taps, width=0.4, color=color,
                 label=f"{label}: h2..h16 {summary['lane']['residual_isi_pct']:.1f} %")
    axis.axhline(0, color="black", linewidth=0.8)
    axis.axvspan(1.5, 16.5, color="grey", alpha=0.1)
    axis.set_xlabel("post-cursor (UI after the cursor)")
    axis.set_ylabel("share of the cursor (%)")
    axis.set_title(f"Transistor lane at {corner}: summer-output post-cursors", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    out = Path(out_dir) / f"lane_tail_{corner}.png"
    figure.savefig(out)
    plt.close(figure)
    return out


def plot_bathtub(run_dir, out_dir, corner="tt"):
    """Margin at 1e-12 against the sampling phase, from the model stage's bathtubs with the RC
    taps and, where the run made it, without them."""
    summary = json.loads((Path(run_dir) / "summary.json").read_text())
    figure, axis = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    runs = [("bathtub", "RC taps on", "tab:blue")]
    if "bathtub_rc_off" in summary:
        runs.append(("bathtub_rc_off", "RC taps off", "tab:orange"))
    for key, label, colour in runs:
        bathtub = summary[key]
        margin = bathtub["timing_margin_ui"]
        axis.plot(np.array(bathtub["offsets_ui"]), np.array(bathtub["margins_mv"]), color=colour,
                  marker=".", linewidth=1.0, label=f"{label}, {margin:.2f} UI")
        for side in (-margin, margin):
            axis.axvline(side, color=colour, linewidth=0.8, linestyle="--")
    axis.axhline(0, color="black", linewidth=0.8)
    axis.set_xlabel("sampling phase from the trained one (UI)")
    axis.set_ylabel("margin at 1e-12 (mV)")
    axis.set_title(f"Model at {corner}, PRBS15: timing margin "
                   f"(1 mV rms, 1 ps rms, 2^15 bits)", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    out = Path(out_dir) / f"bathtub_{corner}.png"
    figure.savefig(out)
    plt.close(figure)
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "bathtub":
        run_dir, out_dir = argv[1:3]
        print(plot_bathtub(run_dir, out_dir, Path(run_dir).name))
        return 0
    if argv and argv[0] == "tail":
        with_rc, without_rc, out_dir = argv[1:4]
        print(plot_tail(with_rc, without_rc, out_dir, Path(with_rc).name))
        return 0
    run_dir, out_dir = argv[0], argv[1]
    corner = Path(run_dir).name
    print(plot_eye(run_dir, out_dir, corner))
    return 0


if __name__ == "__main__":
    sys.exit(main())
