"""The model and lane benches: block runs at the corner, the model's codes, then the transistor lane."""

import argparse
import json
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from vetra import blockruns, channel, lane, measure, model, spice

# preamble, compared bits and the pipeline's latency, in whole words of the serialiser
LANE_BITS = 192
# Every PRBS7 seed gives the same sequence shifted. These put the aggressors 50 and 100 bits
# behind the victim, clear of its 32 fitted post-cursors and of each other's taps.
SEEDS = {"data": 0x7F, "aggressor_a": 0x1B, "aggressor_b": 0x47}


def corner_settings(corner):
    table = spice.corners()
    if corner not in table:
        raise SystemExit(f"unknown corner {corner}")
    vdd = float(os.environ.get("SIGNOFF_VDD", table[corner]["vdd"]))
    return vdd


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def model_stage(run_dir, vdd, tx_mode, behavioural):
    started = time.process_time()
    chan = channel.measure(run_dir / "channel")
    figure("channel_loss_db", chan["channel_loss_db"])
    figure("channel_tail_pct", chan["channel_tail_pct"])

    blocks = blockruns.run_all(run_dir / "blocks", vdd, tx_mode, behavioural)
    codes = model.choose(blocks, vdd)
    codes_off = model.choose(blocks, vdd, use_rc=False)
    bits = measure.prbs7(LANE_BITS, SEEDS["data"])
    eye = model.eye_height(model.simulate(blocks, codes, bits), bits)
    eye_off = model.eye_height(model.simulate(blocks, codes_off, bits), bits)
    figure("model_eye_height_mv", 1e3 * eye)
    figure("eye_height_rc_off_mv", 1e3 * eye_off)
    for key, value in codes.lane_codes().items():
        print(f"code {key} {value}")
    summary = {"codes": codes.lane_codes(), "sample_time_ps": 1e12 * codes.sample_time,
               "model_eye_mv": 1e3 * eye, "model_eye_rc_off_mv": 1e3 * eye_off,
               "h1_per_lsb_mv": 1e3 * blocks.h1_per_lsb, "channel": chan,
               "cpu_s": time.process_time() - started}
    np.savez(run_dir / "blocks.npz", pulse_t=blocks.pulse_t, pulse_v=blocks.pulse_v)
    return blocks, codes, eye, summary


# the RC taps' gain codes, zeroed for the lane that shows the tail they cancel
RC_GAINS = ("ea", "oa", "eb", "ob")


def lane_stage(run_dir, vdd, tx_mode, behavioural, codes, model_eye, summary, rc_off=False):
    lane_codes = codes.lane_codes()
    if rc_off:
        lane_codes.update({name: 0 for name in RC_GAINS})
    bits = measure.prbs7(LANE_BITS, SEEDS["data"])
    start = lane.slice_start() if tx_mode == "slice" else 1.0e-9
    stim = lane.Stimulus(bits=bits, aggressor_a=measure.prbs7(LANE_BITS, SEEDS["aggressor_a"]),
                         aggressor_b=measure.prbs7(LANE_BITS, SEEDS["aggressor_b"]), start=start)
    folder = run_dir / "lane"
    spice.prepare(folder)
    deck = lane.LaneDeck(codes=lane_codes, stimulus=stim, vdd=vdd, tx_mode=tx_mode)
    path = lane.write(folder, deck, behavioural)
    started = time.time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run_starting(path, folder, timeout=3 * 3600)
    wall = time.time() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (children.ru_utime + children.ru_stime)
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
        blocks, codes, eye, summary = model_stage(run_dir, vdd, args.tx, behavioural)
        if args.stage == "lane":
            lane_stage(run_dir, vdd, args.tx, behavioural, codes, eye, summary, args.rc_off)
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (run_dir / "summary.json").write_text(json.dumps(summary, indent=1, default=float))
    return 0


if __name__ == "__main__":
    sys.exit(main())
