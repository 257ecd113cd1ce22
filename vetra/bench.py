"""The model and lane benches: block runs at the corner, the RTL trained on the model, then the transistor lane."""

import argparse
import dataclasses
import json
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from vetra import blockruns, channel, corner_file, lane, measure, model, spice, training

# progress lines while the lane runs, in simulated time
PROGRESS_EVERY = 2e-9


def corner_settings(corner):
    table = spice.corners()
    if corner not in table:
        raise SystemExit(f"unknown corner {corner}")
    vdd = float(os.environ.get("SIGNOFF_VDD", table[corner]["vdd"]))
    return vdd


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def cpu_seconds():
    """CPU seconds of this process and of every ngspice run it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + children_cpu_seconds()


def children_cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def lane_start(tx_mode):
    return lane.slice_start() if tx_mode == "slice" else 1.0e-9


class Progress:
    """Prints how far a run has got, once for each PROGRESS_EVERY of simulated time."""

    def __init__(self, name, stop, every=PROGRESS_EVERY):
        self.name, self.stop, self.every = name, stop, every
        self.next = every

    def __call__(self, time):
        if time < self.next:
            return
        spice.progress(f"{self.name}: {1e9 * time:.1f} of {1e9 * self.stop:.1f} ns simulated")
        self.next = (int(time / self.every) + 1) * self.every


def long_patterns(count):
    """PRBS15 for the long model runs, with the aggressors a third and two thirds of a period on."""
    bits = measure.prbs15(count)
    return bits, [np.roll(bits, 10922), np.roll(bits, 21845)]


def train(corner, run_dir, name, wake=False):
    """The RTL trained on the model at this corner, through cocotb on Icarus."""
    spice.progress(f"{name}: the RTL on the model")
    started = children_cpu_seconds()
    path = run_dir / f"{name}_corner.json"
    corner_file.write(corner, path, note="this bench's own block runs")
    result = training.train(path, run_dir / name, wake=wake)
    cpu = children_cpu_seconds() - started
    spice.progress(f"{name}: done after {result.words} word clocks, {cpu:.0f} CPU s")
    if not result.trained:
        raise model.ModelError(f"the RTL did not train on the model: flags {result.flags}")
    return result, cpu


def model_stage(run_dir, vdd, tx_mode, behavioural):
    started = cpu_seconds()
    chan = channel.measure(run_dir / "channel")
    figure("channel_loss_db", chan["channel_loss_db"])
    figure("channel_tail_pct", chan["channel_tail_pct"])

    # block runs, then the RTL's training on the model, then the wake run with its codes
    spice.progress("block runs: start")
    blocks_started = children_cpu_seconds()
    corner, extras = blockruns.run_all(run_dir / "blocks", vdd, tx_mode, behavioural)
    # the power-up holds the reset codes, and the wake from idle the trained ones
    blockruns.wake(run_dir / "blocks", vdd, corner, training.preset_codes(len(corner.code_times)),
                   extras, behavioural, name="power_up")
    corner.power_up_s = corner.wake_s
    figure("power_up_wake_ns", 1e9 * corner.power_up_s)
    blocks_cpu = children_cpu_seconds() - blocks_started
    trained, training_cpu = train(corner, run_dir, "training")
    codes = model.from_lane(corner, trained.codes)
    codes_off = dataclasses.replace(codes, fast_gain=0, slow_gain=0)
    wake_started = children_cpu_seconds()
    blockruns.wake(run_dir / "blocks", vdd, corner, trained.codes, extras, behavioural)
    blocks_cpu += children_cpu_seconds() - wake_started
    figure("wake_ns", 1e9 * corner.wake_s)
    spice.progress(f"block runs: done, {blocks_cpu:.0f} CPU s")
    figure("block_runs_cpu_s", blocks_cpu)
    woken, wake_cpu = train(corner, run_dir, "wake", wake=True)
    figure("training_cpu_s", training_cpu + wake_cpu)
    if woken.codes != trained.codes:
        raise model.ModelError("the second training did not repeat the first one's codes")
    figure("training_word_clocks", trained.words)
    figure("phase_code", trained.phase)
    budget = model.h1_loop(corner, model.UI)
    figure("h1_loop_budget_ps", 1e12 * budget)
    figure("slicer_sensitivity_mv", 1e3 * model.sensitivity(corner, model.UI))
    figure("rx_pad_gain", corner.pad_gain)

    # summer eye of the lane's own bits
    bits, *aggressors = lane.patterns(lane.lane_bits(lane_start(tx_mode)))
    eye = model.eye_height(model.simulate(corner, codes, bits, aggressors)[0][0], bits)
    eye_off = model.eye_height(model.simulate(corner, codes_off, bits, aggressors)[0][0], bits)
    figure("model_eye_height_mv", 1e3 * eye)
    figure("eye_height_rc_off_mv", 1e3 * eye_off)
    for key, value in trained.codes.items():
        print(f"code {key} {value}")

    # PRBS15 eye and bathtub, with the RC taps and without them
    spice.progress("model: PRBS15 eyes and bathtubs")
    long_bits, long_aggressors = long_patterns(model.BATHTUB_BITS)
    tubs = {}
    for name, chosen in (("", codes), ("_rc_off", codes_off)):
        values = model.simulate(corner, chosen, long_bits, long_aggressors)[0][0]
        figure(f"eye_prbs15{name}_mv", 1e3 * model.eye_height(values, long_bits))
        offsets, margins, margin_ui = model.bathtub(corner, chosen, long_bits, long_aggressors)
        figure(f"timing_margin{name}_ui", margin_ui)
        tubs[name] = {"offsets_ui": offsets.tolist(), "margins_mv": (1e3 * margins).tolist(),
                      "timing_margin_ui": margin_ui}
    margin_ui = tubs[""]["timing_margin_ui"]

    # 14 Gb/s with its own codes
    spice.progress("model: 14 Gb/s")
    codes_14g = model.choose(corner, ui=model.UI_14G)
    fast_bits, fast_aggressors = long_patterns(model.BITS_14G)
    values, _ = model.simulate(corner, codes_14g, fast_bits, fast_aggressors,
                               noise=model.NOISE_PAD * corner.pad_gain, jitter=model.JITTER)
    errors_14g = int(model.errors(corner, values[0], fast_bits, model.UI_14G, skip=model.SPAN))
    figure("errors_14g", errors_14g)
    figure("bits_14g", fast_bits.size - model.SPAN)

    # wake with the trained codes, from the RTL's idle and wake on the model
    figure("wake_word_clocks", woken.wake_word_clocks)

    cpu = cpu_seconds() - started
    figure("model_cpu_s", cpu)
    summary = {"codes": trained.codes, "codes_rc_off": codes_off.lane_codes(),
               "training": {"words": trained.words, "flags": trained.flags, "phase": trained.phase,
                            "cpu_s": training_cpu + wake_cpu},
               "codes_14g": codes_14g.lane_codes(), "sample_time_ps": 1e12 * codes.sample_time,
               "model_eye_mv": 1e3 * eye, "model_eye_rc_off_mv": 1e3 * eye_off,
               "h1_uv_per_code": 1e6 * corner.h1_per_code, "channel": chan, "blocks": extras,
               "bathtub": tubs[""], "bathtub_rc_off": tubs["_rc_off"],
               "errors_14g": errors_14g, "cpu_s": cpu, "blocks_cpu_s": blocks_cpu}
    np.savez(run_dir / "model.npz", pulse_t=corner.pulse_t, pulse_v=corner.pulse_v,
             crosstalk_a=corner.crosstalk[0], crosstalk_b=corner.crosstalk[1])
    return corner, codes, codes_off, eye, eye_off, summary


# the RC taps' gain codes, zeroed for the lane that shows the tail they cancel
RC_GAINS = ("ea", "oa", "eb", "ob")


def lane_stage(run_dir, vdd, tx_mode, behavioural, codes, model_eye, summary, rc_off=False):
    lane_codes = dict(summary["codes"])
    if rc_off:
        lane_codes.update({name: 0 for name in RC_GAINS})
    stim = lane.lane_stimulus(lane_start(tx_mode))
    bits = stim.bits
    folder = run_dir / "lane"
    spice.prepare(folder)
    deck = lane.LaneDeck(codes=lane_codes, stimulus=stim, vdd=vdd, tx_mode=tx_mode)
    path = lane.write(folder, deck, behavioural)
    spice.progress(f"lane: start, {stim.stop * 1e9:.1f} ns to simulate")
    started = time.time()
    children = children_cpu_seconds()
    spice.run_starting(path, folder, timeout=3 * 3600, on_time=Progress("lane", stim.stop))
    wall = time.time() - started
    cpu = children_cpu_seconds() - children
    simulated_bits = stim.stop / lane.UI
    result = lane.analyse(folder, stim, vdd)
    figure("prbs_errors", result.prbs_errors)
    figure("bits_compared", result.bits_compared)
    figure("eye_height_mv", result.eye_height_mv)
    figure("eye_width_ui", result.eye_width_ui)
    figure("residual_isi_pct", result.residual_isi_pct)
    figure("residual_floor_pct", result.residual_floor_pct)
    figure("residual_samples_needed", result.residual_samples_needed)
    figure("energy_pj_per_bit", result.energy_pj_per_bit)
    agreement = 100 * abs(1e3 * model_eye - result.eye_height_mv) / max(abs(result.eye_height_mv), 1e-3)
    figure("eye_agreement_pct", agreement)
    figure("slicer_errors", result.slicer_errors)
    figure("rx_clock_start_ns", 1e9 * result.clocks_running)
    figure("sample_latency_ui", result.sample_latency_ui)
    figure("demux_latency_ui", result.demux_latency_ui)
    figure("lane_cpu_s", cpu)
    figure("lane_cpu_s_per_bit", cpu / simulated_bits)
    summary.update({"lane": {key: value for key, value in result.__dict__.items()
                             if not isinstance(value, (np.ndarray, measure.Residual))},
                    "residual_fit": {"cursor_mv": 1e3 * result.residual.cursor,
                                     "post_mv": (1e3 * result.residual.post).tolist(),
                                     "long_post_mv": (1e3 * result.residual.long_post).tolist(),
                                     "crosstalk_mv": (1e3 * result.residual.crosstalk).tolist(),
                                     "offsets_mv": (1e3 * result.residual.offsets).tolist(),
                                     "rms_error_mv": 1e3 * result.residual.rms_error},
                    "lane_wall_s": wall, "lane_cpu_s": cpu, "lane_simulated_bits": simulated_bits,
                    "lane_bits": int(len(bits)), "lane_start": stim.start,
                    "lane_codes": lane_codes, "rc_off": rc_off,
                    "eye_agreement_pct": agreement})
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="VETRA model and lane benches at one corner.")
    parser.add_argument("stage", choices=["model", "lane"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--tx", default="slice", choices=["slice", "serial"])
    parser.add_argument("--behavioural", default="", help="cells to replace by their stand-ins")
    parser.add_argument("--rc-off", action="store_true", help="lane with the RC taps' gains at zero")
    args = parser.parse_args(argv)
    vdd = corner_settings(args.corner)
    # every run folder below takes this corner's models when signoff gives no header
    os.environ["SIGNOFF_CORNER"] = args.corner
    run_dir = Path(args.out) if args.out else spice.ROOT / "build" / "runs" / args.stage / args.corner
    run_dir.mkdir(parents=True, exist_ok=True)
    behavioural = tuple(name for name in args.behavioural.split(",") if name)
    try:
        corner, codes, codes_off, eye, eye_off, summary = model_stage(run_dir, vdd, args.tx, behavioural)
        if args.stage == "lane":
            if args.rc_off:
                lane_stage(run_dir, vdd, args.tx, behavioural, codes_off, eye_off, summary, rc_off=True)
            else:
                lane_stage(run_dir, vdd, args.tx, behavioural, codes, eye, summary)
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    summary["bench_cpu_s"] = cpu_seconds()
    figure("bench_cpu_s", summary["bench_cpu_s"])
    (run_dir / "summary.json").write_text(json.dumps(summary, indent=1, default=float))
    return 0


if __name__ == "__main__":
    sys.exit(main())
