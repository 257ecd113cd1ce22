"""Run the block benches of benches/blocks at the given corners and print their figures."""

import resource
import sys

from vetra import spice, txstim

BENCHES = spice.ROOT / "benches" / "blocks"


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(decks, corners):
    failures = 0
    for deck in decks:
        for corner in corners:
            folder = spice.ROOT / "build" / "blocks" / deck.stem / corner
            started = children_cpu()
            try:
                if deck == txstim.BENCH:
                    figures = txstim.run_bench(corner, folder)
                else:
                    spice.prepare(folder, corner)
                    figures = spice.run(deck, folder)
            except (spice.SimulationError, OSError, ValueError) as error:
                print(f"{deck.stem} {corner}: FAILED {error}", flush=True)
                failures += 1
                continue
            for name, value in figures.items():
                print(f"{deck.stem} {corner}: {name} = {value:.6g}", flush=True)
            print(f"{deck.stem} {corner}: ngspice_cpu_s = {children_cpu() - started:.1f}", flush=True)
    return failures


def main(argv=None):
    corners = (sys.argv[1:] if argv is None else argv) or ["tt"]
    decks = sorted(BENCHES.glob("*.sp"))
    failures = run(decks, corners)
    print(f"{len(decks) * len(corners) - failures} passed, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
