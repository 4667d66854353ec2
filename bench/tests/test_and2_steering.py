# ============================================================================
# test_and2_steering.py  six-stage AND2 steering chains, slow corner
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import and2
from figures import FigureError
from runner import BenchError, extracted_netlist


@pytest.fixture(scope="module")
def swings(tmp_path_factory):
    folder = tmp_path_factory.mktemp("and2_steering")
    try:
        return and2.steering_chain(extracted_netlist(and2.CELL), and2.SLOW, folder)
    except (BenchError, FigureError) as error:
        pytest.fail(str(error))


@pytest.mark.parametrize("chain", and2.INPUTS)
def test_sixth_stage_holds_the_swing_floor(swings, chain):
    print("\n".join(line for line in and2.report_steering(swings) if line.startswith(f"swing_{chain}")))
    assert swings[chain][-1] >= and2.SWING_FLOOR_V, swings[chain]


def test_both_chains_hold(swings):
    assert and2.chain_holds(swings), swings


@pytest.mark.parametrize("chain", and2.INPUTS)
def test_chain_settles_by_the_sixth_stage(swings, chain):
    # A chain that still loses level past its fifth stage would fall under
    # the floor in a longer one.
    assert swings[chain][-1] >= swings[chain][-2] - 1e-3, swings[chain]
