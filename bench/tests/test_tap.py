# ============================================================================
# test_tap.py         tap bench on the extracted netlist, typical corner
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from figures import agree, parse_figures

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "bench" / "tap.sp"
NETLIST = ROOT / "build" / "extracted" / "ipcalm_tap_1.spice"

CORNER = [".lib cornerMOSlv.lib mos_tt", ".temp 25", ".param vdd=1.2"]
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|error:|timestep too small|unable to open|aborted|could not find")

# Oxide capacitance from sg13g2_lv_nmos_psp in sg13g2_moslv_parm.lib:
# TOXO = 2.2404 nm (times sg13g2_lv_nmos_toxo = 1.0 in mos_tt), EPSROXO = 3.9.
COX_FF_PER_UM2 = 3.9 * 8.854e-12 / 2.2404e-9 * 1e3
GATE_AREA_UM2 = 2 * 2.65 * 1.0

# At the typical VBN (0.55 V) the capacitor is in inversion about 0.3 V above
# its 0.25 V threshold. The inversion layer (Qinv over 2kT/q, near 6 Cox) and
# its charge centroid (near 0.33 nm of extra oxide) are in series with the
# oxide, which leaves about 0.75 of Cox.
INVERSION_FACTOR = 0.75
ESTIMATE_BAND_PCT = 20


# ----------------------------------------------------------------------------
# Bench run
# ----------------------------------------------------------------------------

def extracted_netlist():
    if not NETLIST.exists():
        signoff = shutil.which("signoff")
        if not signoff:
            pytest.fail(f"{NETLIST} is missing and signoff is not on PATH to extract it")
        done = subprocess.run([signoff, "extract", "signoff/ipcalm.toml", "ipcalm_tap_1"], cwd=ROOT,
                              capture_output=True, text=True, timeout=600)
        if done.returncode != 0 or not NETLIST.exists():
            pytest.fail(f"signoff extract did not write {NETLIST}:\n{done.stdout}{done.stderr}")
    return NETLIST


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    if not ngspice:
        pytest.fail("ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    spiceinit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not spiceinit.exists():
        pytest.fail(f"{spiceinit} is missing")
    netlist = extracted_netlist()

    folder = tmp_path_factory.mktemp("tap")
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    title, body = DECK.read_text().split("\n", 1)
    (folder / "tap.sp").write_text("\n".join([title, *CORNER, f'.include "{netlist}"', body]))

    environment = os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run([ngspice, "-b", "tap.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=300)
    (folder / "tap.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        pytest.fail(f"ngspice failed (exit {done.returncode}) in {folder}: {errors[:3]}")
    return parse_figures(done.stdout, ["vbn_v", "cbias_ff", "cbias_q_ff"])


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def test_ac_and_charge_methods_agree(figures):
    assert agree(figures["cbias_ff"], figures["cbias_q_ff"], 5), figures


def test_capacitance_matches_hand_estimate(figures):
    estimate = GATE_AREA_UM2 * COX_FF_PER_UM2 * INVERSION_FACTOR
    assert agree(figures["cbias_ff"], estimate, ESTIMATE_BAND_PCT), (figures["cbias_ff"], estimate)
