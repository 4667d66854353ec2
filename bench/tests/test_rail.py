# ============================================================================
# test_rail.py        rail limit on the tail current per site
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rail import RailError, per_site_ok


@pytest.mark.parametrize("current, expected", [
    (16.4, True),
    (19.99, True),
    (20.0, True),
    (20.01, False),
    (40.0, False),
])
def test_limit(current, expected):
    assert per_site_ok(current) is expected


@pytest.mark.parametrize("current", [0.0, -16.4, float("nan"), float("inf")])
def test_no_current_raises(current):
    with pytest.raises(RailError):
        per_site_ok(current)
