"""Package channel figures: insertion loss at 6 GHz and the tail of the pad-to-pad pulse."""

import argparse
import shutil
import sys
from pathlib import Path

import numpy as np

from vetra import spice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "channel"
CHANNEL_FILE = ROOT / "channel" / "stripline_25mm.sp"
INCLUDE = "stripline_25mm.sp"
AC_DECK = "channel_ac.sp"
PULSE_DECK = "channel_pulse.sp"
AC_DATA = "channel_ac.dat"
PULSE_DATA = "channel_pulse.dat"

# Pulse stimulus, as in the pulse bench
UI = 1 / 12e9
DRIVE = 6e-3
RAMP = 25e-12
START = 100e-12

# Figures
LOSS_FREQUENCY = 6e9
FIRST_POST = 2
LAST_POST = 16


class ChannelError(ValueError):
    pass


def finite_array(name, values, minimum=2):
    array = np.asarray(values)
    if array.ndim != 1 or array.size < minimum:
        raise ChannelError(f"{name}: need a 1-D array of at least {minimum} values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ChannelError(f"{name}: contains NaN or infinite values")
    return array


def matching_arrays(x_name, x, y_name, y):
    x = finite_array(x_name, x)
    y = finite_array(y_name, y)
    if x.size != y.size:
        raise ChannelError(f"{x_name} has {x.size} values and {y_name} has {y.size}")
    if np.any(np.diff(x) <= 0):
        raise ChannelError(f"{x_name} must increase strictly")
    return x, y


def loss_db(freq, s21, at_hz=LOSS_FREQUENCY):
    """Insertion loss in dB (positive) at at_hz, from |s21| interpolated linearly in frequency."""
    freq, s21 = matching_arrays("freq", freq, "s21", s21)
    if not freq[0] <= at_hz <= freq[-1]:
        raise ChannelError(f"{at_hz:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    magnitude = np.interp(at_hz, freq, np.abs(s21))
    if magnitude <= 0:
        raise ChannelError(f"|S21| is zero at {at_hz:g} Hz")
    return float(-20 * np.log10(magnitude))


def peak_time(time, pulse):
    """Time of the pulse's maximum, refined by a parabola through the three highest samples."""
    time, pulse = matching_arrays("time", time, "pulse", pulse)
    index = int(np.argmax(pulse))
    if index in (0, time.size - 1):
        raise ChannelError("the pulse peaks at the edge of its record")
    t, y = time[index - 1:index + 2], pulse[index - 1:index + 2]
    scale = t[2] - t[0]
    a, b, _ = np.polyfit((t - t[1]) / scale, y, 2)
    if a >= 0:
        return float(t[1])
    return float(t[1] + scale * np.clip(-b / (2 * a), (t[0] - t[1]) / scale, (t[2] - t[1]) / scale))


def ui_samples(time, pulse, ui=UI, before=1, after=LAST_POST, cursor_time=None):
    """Samples at cursor_time + k * ui for k = -before .. after, the cursor at the peak by default.

    Returns (samples, cursor_index), where samples[cursor_index] is the cursor.
    """
    time, pulse = matching_arrays("time", time, "pulse", pulse)
    if cursor_time is None:
        cursor_time = peak_time(time, pulse)
    instants = cursor_time + ui * np.arange(-before, after + 1)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ChannelError(f"the record {time[0]:g} to {time[-1]:g} s does not cover "
                           f"{instants[0]:g} to {instants[-1]:g} s")
    return np.interp(instants, time, pulse), before


def tail_pct(samples, cursor_index, first=FIRST_POST, last=LAST_POST):
    """Sum of |post-cursors first..last| in percent of the cursor, samples spaced by 1 UI."""
    samples = finite_array("samples", samples, minimum=1)
    if not 0 <= cursor_index < samples.size:
        raise ChannelError(f"cursor index {cursor_index} outside {samples.size} samples")
    if cursor_index + last >= samples.size:
        raise ChannelError(f"post-cursor {last} needs {cursor_index + last + 1} samples, got {samples.size}")
    cursor = samples[cursor_index]
    if cursor <= 0:
        raise ChannelError(f"the cursor {cursor:g} is not positive")
    tail = np.abs(samples[cursor_index + first:cursor_index + last + 1]).sum()
    return float(100 * tail / cursor)


def pulse_spectrum(freq, amplitude=DRIVE, width=UI, ramp=RAMP, start=START):
    """Spectrum of a trapezoid pulse: linear ramps of `ramp`, `width` between the 50 % points."""
    freq = np.asarray(freq, dtype=float)
    delay = start + (width + ramp) / 2
    return (amplitude * width * np.sinc(freq * width) * np.sinc(freq * ramp)
            * np.exp(-2j * np.pi * freq * delay))


def pulse_from_s21(freq, s21, amplitude=DRIVE, width=UI, ramp=RAMP, start=START, step=0.25e-12):
    """Time response of a linear transfer to the trapezoid pulse, by inverse FFT.

    freq must be a uniform grid from 0 Hz, s21 the transfer on it (S21, or the pad-to-pad
    transimpedance in ohm with amplitude in A). The spectrum is zero-padded to give the time
    step `step`; the record spans 1 / (freq spacing). Returns (time, pulse).
    """
    freq, s21 = matching_arrays("freq", freq, "s21", s21)
    spacing = freq[1] - freq[0]
    if freq[0] != 0 or not np.allclose(np.diff(freq), spacing, rtol=1e-6, atol=0):
        raise ChannelError("freq must be a uniform grid that starts at 0 Hz")
    points = int(round(1 / (spacing * step)))
    if points // 2 + 1 < freq.size:
        raise ChannelError(f"a step of {step:g} s is too coarse for a sweep to {freq[-1]:g} Hz")
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    spectrum[:freq.size] = s21 * pulse_spectrum(freq, amplitude, width, ramp, start)
    pulse = np.fft.irfft(spectrum, points) * points * spacing
    return np.arange(points) * (1 / (points * spacing)), pulse


def read_data(path, names):
    """Columns of a wrdata file (single scale, vector names); complex vectors come as re, im pairs."""
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ChannelError(f"{path}: no data")
    header = lines[0].split()
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise ChannelError(f"{path}: {error}") from error
    if table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise ChannelError(f"{path}: {table.shape[1]} columns for {len(header)} names, or not finite")
    columns = {"scale": table[:, 0]}
    for name in names:
        where = [i for i, word in enumerate(header) if word == name]
        if len(where) == 1:
            columns[name] = table[:, where[0]]
        elif len(where) == 2:
            columns[name] = table[:, where[0]] + 1j * table[:, where[1]]
        else:
            raise ChannelError(f"{path}: no column {name}")
    return columns


def read_ac(run_dir):
    data = read_data(Path(run_dir) / AC_DATA, ["s21", "zpad"])
    return data["scale"], data["s21"], data["zpad"]


def read_pulse(run_dir):
    data = read_data(Path(run_dir) / PULSE_DATA, ["drop", "s21_pulse"])
    return data["scale"], data["drop"], data["s21_pulse"]


def simulate(run_dir):
    """Run the S21 and pulse benches in run_dir on the header of the corner (or of signoff)."""
    run_dir = spice.prepare(run_dir, cells=[])
    shutil.copy(CHANNEL_FILE, run_dir / INCLUDE)
    for data in (AC_DATA, PULSE_DATA):
        (run_dir / data).unlink(missing_ok=True)
    for deck in (AC_DECK, PULSE_DECK):
        spice.run(BENCHES / deck, run_dir)
    return run_dir


def figures(run_dir):
    """The channel figures from the data that simulate() left in run_dir."""
    freq, s21, _ = read_ac(run_dir)
    time, drop, _ = read_pulse(run_dir)
    samples, cursor = ui_samples(time, drop)
    return {"channel_loss_db": loss_db(freq, s21, LOSS_FREQUENCY),
            "channel_tail_pct": tail_pct(samples, cursor)}


def measure(run_dir):
    """Simulate the channel benches in run_dir and return channel_loss_db and channel_tail_pct."""
    return figures(simulate(run_dir))


def plot(run_dir, out_dir):
    """S21 and pad-to-pad pulse figures (PNG) from the data in run_dir."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    freq, s21, _ = read_ac(run_dir)
    time, drop, _ = read_pulse(run_dir)
    paths = []

    # loss
    band = freq <= 20e9
    loss = loss_db(freq, s21, LOSS_FREQUENCY)
    figure, axes = plt.subplots(figsize=(6, 3.4))
    axes.plot(freq[band] / 1e9, 20 * np.log10(np.abs(s21[band])), color="tab:blue")
    axes.plot([LOSS_FREQUENCY / 1e9], [-loss], "o", color="tab:red")
    axes.annotate(f"{-loss:.2f} dB at 6 GHz", (LOSS_FREQUENCY / 1e9, -loss),
                  xytext=(10, 10), textcoords="offset points")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_xlim(0, 20)
    axes.grid(True, alpha=0.3)
    axes.set_title("25 mm stripline, victim between 50 ohm ends")
    figure.tight_layout()
    paths.append(out_dir / "channel_loss.png")
    figure.savefig(paths[-1], dpi=100)
    plt.close(figure)

    # pulse
    samples, cursor = ui_samples(time, drop)
    peak = peak_time(time, drop)
    instants = peak + UI * (np.arange(samples.size) - cursor)
    tail = tail_pct(samples, cursor)
    shown = time <= instants[-1] + UI
    figure, axes = plt.subplots(figsize=(6, 3.4))
    axes.plot(time[shown] * 1e9, drop[shown] * 1e3, color="tab:blue")
    axes.plot(instants * 1e9, samples * 1e3, "o", markersize=4, color="tab:red")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("RX pad drop (mV)")
    axes.grid(True, alpha=0.3)
    axes.set_title(f"pad-to-pad pulse, 6 mA for 1 UI, post-cursors 2 to 16: {tail:.1f} %")
    figure.tight_layout()
    paths.append(out_dir / "channel_pulse.png")
    figure.savefig(paths[-1], dpi=100)
    plt.close(figure)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulate the package channel and print its figures.")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "runs" / "channel" / "tt")
    parser.add_argument("--figures", type=Path, default=None, help="folder for the PNG plots")
    args = parser.parse_args(argv)
    try:
        result = measure(args.run)
    except (spice.SimulationError, ChannelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    if args.figures:
        plot(args.run, args.figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
