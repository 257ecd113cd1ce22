"""ngspice runs on the ASAP7 kit: corner headers, the cell netlist and checked batch runs."""

import argparse
import os
import re
import select
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "vetra.limits.toml"
CELLS = ROOT / "cells"
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\b")


class SimulationError(RuntimeError):
    def __init__(self, message, start_failed=False):
        super().__init__(message)
        self.start_failed = start_failed


START_FAILED = re.compile(r"operating point could not be simulated|initial timepoint", re.I)
# ngspice's own progress line during a transient, ended by a carriage return
REFERENCE = re.compile(r"Reference value\s*:\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", re.I)


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def corner_header(name, seed=1):
    corner = corners()[name]
    models = pdk_root() / "asap7" / "models" / "ngspice" / MODEL_FILES[corner["process"]]
    lines = [f"* {name}", f".include {models}", f".option seed={seed}",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def cell_netlist(names=None):
    files = sorted(CELLS.glob("*.sp")) if names is None else [CELLS / f"{n}.sp" for n in names]
    return "".join(path.read_text() + "\n" for path in files)


def run_inputs(corner=None, header=None, netlist=None, params=None, cells=None):
    """The header and netlist texts that prepare writes into a run folder."""
    corner = corner or os.environ.get("SIGNOFF_CORNER", "tt")
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    header_text = Path(header).read_text() if header else corner_header(corner)
    for key, value in (params or {}).items():
        header_text += f".param {key}={value}\n"
    netlist_text = Path(netlist).read_text() if netlist else cell_netlist(cells)
    return header_text, netlist_text


def prepare(run_dir, corner=None, header=None, netlist=None, params=None, cells=None):
    """Lay out a run folder: header.spice, cells.spice and a .spiceinit that loads BSIM-CMG.

    Inside a signoff command bench the header and netlist that signoff wrote are copied;
    elsewhere they are made from the locked corner table and cells/, at the given corner or
    else at the one that SIGNOFF_CORNER names (tt when neither is set).
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    header_text, netlist_text = run_inputs(corner, header, netlist, params, cells)
    (run_dir / "header.spice").write_text(header_text)
    (run_dir / "cells.spice").write_text(netlist_text)
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    (run_dir / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    return run_dir


def progress(message):
    """A line for whoever watches the bench: never a figure, so it holds no '='."""
    print(f"[{time.strftime('%H:%M:%S')}] {message.replace('=', ' ')}", flush=True)


def run(deck, run_dir, timeout=3600, on_time=None):
    """Run one deck in batch mode and return the figures it printed as name = value.

    A run fails on a non-zero exit, an ngspice error, a time-out or a log without the
    end of its analysis, because the OSDI models can abort with exit code 0. on_time, when
    given, is called with each simulated time that ngspice reports while it runs.
    """
    run_dir = Path(run_dir)
    deck = Path(deck)
    if deck.parent.resolve() != run_dir.resolve():
        shutil.copy(deck, run_dir / deck.name)
    log = run_dir / (deck.stem + ".log")
    where = f"{run_dir.parent.name}/{run_dir.name}/{deck.name}"
    progress(f"ngspice {where}: start")
    stdout, stderr, returncode, cpu = _batch(deck.name, run_dir, timeout, on_time)
    progress(f"ngspice {where}: ended, {cpu:.0f} CPU s")
    log.write_text(stdout + "\n" + stderr)
    text = stdout + stderr
    start_failed = bool(START_FAILED.search(text))
    if returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exit {returncode}, see {log}", start_failed)
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|aborted|timestep too small|simulation interrupted", line, re.I)
           and "no error" not in line.lower() and not line.lower().startswith("warning")]
    if bad:
        raise SimulationError(f"{deck.name}: {bad[0].strip()} (see {log})", start_failed)
    if re.search(r"No\. of Data Rows\s*:\s*0\b", text):
        raise SimulationError(f"{deck.name}: the analysis wrote no data (see {log})")
    if "run_done" not in text:
        raise SimulationError(f"{deck.name}: the analysis did not reach its end (see {log})")
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def _text(chunks):
    """Bytes as text with every line end made a newline, as a text-mode pipe gives them."""
    text = b"".join(chunks).decode(errors="replace")
    return text.replace("\r\n", "\n").replace("\r", "\n")


def _batch(name, run_dir, timeout, on_time):
    """ngspice -b on one deck: its stdout, stderr, exit code and own CPU seconds, read while it
    runs and reaped with wait4, whose rusage is that child's alone."""
    try:
        process = subprocess.Popen(["ngspice", "-b", name], cwd=run_dir, stdout=subprocess.PIPE,
                                   stderr=subprocess.PIPE, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise SimulationError(f"{name}: ngspice not found") from error
    errors = []
    reader = threading.Thread(target=lambda: errors.append(process.stderr.read()), daemon=True)
    reader.start()

    def stop():
        process.kill()
        os.wait4(process.pid, 0)
        process.returncode = -9
        raise SimulationError(f"{name}: time-out after {timeout} s")

    # stdout in chunks until it closes, simulated time from each whole line
    chunks, tail = [], b""
    deadline = time.monotonic() + timeout
    while True:
        remaining = deadline - time.monotonic()
        if remaining <= 0:
            stop()
        ready, _, _ = select.select([process.stdout], [], [], min(remaining, 10.0))
        if not ready:
            continue
        chunk = os.read(process.stdout.fileno(), 1 << 16)
        if not chunk:
            break
        chunks.append(chunk)
        if on_time:
            lines = re.split(rb"[\r\n]", tail + chunk)
            tail = lines.pop()
            for line in lines:
                match = REFERENCE.search(line.decode(errors="replace"))
                if match:
                    on_time(float(match.group(1)))

    # reap it
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        if time.monotonic() > deadline:
            stop()
        time.sleep(0.05)
    process.returncode = os.waitstatus_to_exitcode(status)
    reader.join()
    process.stdout.close()
    process.stderr.close()
    return _text(chunks), _text(errors), process.returncode, usage.ru_utime + usage.ru_stime


SHUNTS = (1e9, 1e8, 3e9, 3e8, 1e10)
WARM_CORNER = "tt"
NODESETS = "nodeset.inc"


def warm_headers(run_dir):
    """The corner headers that the warm operating points step through, nearest the target last.

    The typical corner first; then the run folder's own header at the typical temperature, which
    changes the model file, supply and passives but not the temperature; then that header itself.
    Steps that would repeat the one before are left out.
    """
    target = (Path(run_dir) / "header.spice").read_text()
    warm = corner_header(WARM_CORNER)
    typical_temp = corners()[WARM_CORNER]["temp"]
    mid = re.sub(r"^\.temp\s+\S+", f".temp {typical_temp}", target, flags=re.M)
    steps = [warm]
    for header in (mid, target):
        if header != steps[-1]:
            steps.append(header)
    return steps


def warm_nodesets(deck, run_dir, timeout=900):
    """Node voltages of the deck's own operating point, reached in steps, as .nodeset lines.

    At -40 C the front end's and the lane's operating points fail from zero in gmin stepping,
    source stepping and ngspice's transient start alike. At the typical corner they converge;
    from those node voltages the slow models at the typical temperature converge in a few
    iterations, and from those the cold corner does (the ss_cold lane deck: each step about 4 s,
    where the direct jump from the typical corner failed). Each step's operating point is the
    next one's node sets (warm_headers). The node sets written are those of the last step that
    converged, so the deck starts from its own operating point when every step converges.
    """
    deck, run_dir = Path(deck), Path(run_dir)
    text = deck.read_text()
    if ".include header.spice" not in text:
        raise SimulationError(f"{deck.name}: no header include to replace")
    body = text[:text.index(".control")] if ".control" in text else text
    body = "\n".join(line for line in body.splitlines() if not _analysis_line(line))
    values, failure = None, None
    for step, header in enumerate(warm_headers(run_dir)):
        header_name = "header_warm.spice" if step == 0 else f"header_warm{step}.spice"
        (run_dir / header_name).write_text(header)
        stepped = body.replace(".include header.spice", f".include {header_name}")
        if values:
            stepped += "\n" + "\n".join(f".nodeset v({name})={value:.6e}"
                                          for name, value in values.items())
        try:
            values = _warm_point(stepped, deck.name, step, run_dir, timeout)
        except SimulationError as error:
            if values is None:
                raise
            failure = error
            break
    if failure:
        print(f"note: {deck.name}: a warm step failed ({failure}); the node sets are the last "
              "step's that converged", file=sys.stderr)
    lines = [f".nodeset v({name})={value:.6e}" for name, value in values.items()]
    (run_dir / NODESETS).write_text("\n".join(lines) + "\n")
    return len(lines)


def _analysis_line(line):
    """The deck's own analysis, end and node-set lines, which a warm step replaces; its .option
    lines stay, since without them the warm step runs gmin stepping and a tenfold longer op."""
    words = line.lower().split()
    return bool(words) and (words[0] in (".tran", ".op", ".end")
                            or words[:2] == [".include", NODESETS])


def _warm_point(body, name, step, run_dir, timeout):
    """The operating point of one warm step: a plain op, else a one-step transient's first point."""
    warm = run_dir / (f"warm{step or ''}_" + name)
    printed = f"warm{step or ''}_op.txt"
    warm.write_text(body + f"\n.control\nop\nset width=400\nprint all > {printed}\n"
                           "echo run_done\n.endc\n.end\n")
    try:
        run(warm, run_dir, timeout)
        values = _printed(run_dir / printed)
    except SimulationError:
        # Some decks converge in a transient's operating point but not in a plain one, so the
        # first point of a one-step transient stands in.
        raw = f"warm{step or ''}_op.raw"
        warm.write_text(body + f"\n.control\nset filetype=ascii\ntran 0.5p 1p\nwrite {raw}\n"
                               "echo run_done\n.endc\n.end\n")
        run(warm, run_dir, timeout)
        values = _first_point(run_dir / raw)
    if not values:
        raise SimulationError(f"{warm.name}: the warm operating point printed no node")
    return values


def _printed(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        name, _, value = line.partition("=")
        if not value or "#" in name:
            continue
        values[name.strip()] = float(value)
    return values


def _first_point(path):
    """Node voltages at the first point of an ASCII raw file."""
    lines = Path(path).read_text().splitlines()
    try:
        names = lines.index("Variables:")
        start = lines.index("Values:")
    except ValueError as error:
        raise SimulationError(f"{path}: not an ASCII raw file") from error
    variables = [line.split()[1] for line in lines[names + 1:start]]
    numbers = " ".join(lines[start + 1:start + 1 + len(variables)]).split()
    if len(numbers) != len(variables) + 1:
        raise SimulationError(f"{path}: the first point is incomplete")
    values = {}
    for name, number in zip(variables, numbers[1:]):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match and ":" not in match.group(1):
            values[match.group(1)] = float(number)
    if not values:
        raise SimulationError(f"{path}: the first point holds no node voltage")
    return values


def _cold(run_dir):
    """True when the run folder's header sets a temperature below 0 C."""
    header = Path(run_dir) / "header.spice"
    if not header.exists():
        return False
    match = re.search(r"^\.temp\s+(\S+)", header.read_text(), re.M | re.I)
    return bool(match) and float(match.group(1)) < 0


def run_starting(deck, run_dir, timeout=3600, shunts=SHUNTS, on_time=None):
    """Run a deck whose operating point may not converge at the first try.

    The weak-inversion bias mirrors and the latches leave the operating point on a knife edge.
    A failed start is tried again from node sets reached in steps from the typical corner
    (warm_nodesets), then with other
    shunt conductances on every node (1 GOhm and its neighbours; at most 7 nA at the supply),
    still from those node sets. Any other failure, or a failed start every way, raises. Below
    0 C the lane's and front end's starts from zero failed every time (about 40 CPU s each), so
    there the first try already takes the warm node sets.
    """
    deck = Path(deck)
    text = deck.read_text()
    if not re.search(r"rshunt=\S+", text):
        raise SimulationError(f"{deck.name}: no rshunt option to vary")
    if ".control" not in text:
        raise SimulationError(f"{deck.name}: no control section to put node sets before")
    tries = [(shunt, True) for shunt in shunts]
    if not _cold(run_dir):
        tries.insert(0, (shunts[0], False))
    for shunt, warmed in tries:
        trial = re.sub(r"rshunt=\S+", f"rshunt={shunt:g}", text)
        if warmed:
            if not (Path(run_dir) / NODESETS).exists():
                warm_nodesets(deck, run_dir)
            trial = trial.replace(".control", f".include {NODESETS}\n.control", 1)
        deck.write_text(trial)
        try:
            return run(deck, run_dir, timeout, on_time=on_time)
        except SimulationError as error:
            if not error.start_failed:
                raise
            last = error
            how = " from the warm node sets" if warmed else ""
            print(f"note: {deck.name} did not start with rshunt={shunt:g}{how}", file=sys.stderr)
    raise last


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run one ngspice deck at a corner of the lock.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None, help="run folder (default build/runs/DECK/CORNER)")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    parser.add_argument("--cells", default=None, help="comma-separated cells (default every cells/*.sp)")
    args = parser.parse_args(argv)
    deck = Path(args.deck)
    run_dir = Path(args.out) if args.out else ROOT / "build" / "runs" / deck.stem / args.corner
    params = dict(item.split("=", 1) for item in args.param)
    cells = args.cells.split(",") if args.cells else None
    prepare(run_dir, args.corner, params=params, cells=cells)
    try:
        figures = run(deck, run_dir)
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
