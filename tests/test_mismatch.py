"""The mismatch run's summary: share trained, code spread and failure reasons."""

import numpy as np
import pytest

from vetra import mismatch

CODES = {name: 0 for name in mismatch.CODES}


def lane(index, trained, codes=None, flags=None, error=None):
    record = {"lane": index, "trained": trained, "offsets_mv": {}}
    if error:
        record["error"] = error
    else:
        record.update(codes=dict(CODES, **(codes or {})), flags=flags or {"trained": int(trained)})
    return record


@pytest.mark.parametrize("order", [1, -1])
def test_summary_counts_lanes_and_spreads_codes(order):
    lanes = [lane(0, True, {"ph": 40, "st": -3}), lane(1, True, {"ph": 50, "st": 5}),
             lane(2, False, flags={"trained": 0, "lms_timeout": 1}), lane(3, False, error="crash")][::order]
    summary = mismatch.summarise(lanes)
    assert (summary["lanes"], summary["trained"], summary["share_trained"]) == (4, 2, 0.5)
    assert summary["spread"]["ph"] == {"min": 40.0, "max": 50.0, "mean": 45.0, "std": 5.0}
    assert summary["spread"]["st"]["min"] == -3.0 and summary["spread"]["st"]["max"] == 5.0
    assert summary["failures"] == {"lms_timeout": 1, "crash": 1}


def test_offsets_are_seeded_per_lane():
    first, again, other = mismatch.offsets_of(2026, 3), mismatch.offsets_of(2026, 3), mismatch.offsets_of(2026, 4)
    assert vars(first) == vars(again) and vars(first) != vars(other)
    assert np.isfinite(list(vars(first).values())).all()
