# ============================================================================
# conftest.py         generated base cells of the check tests
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

REPO = Path(__file__).resolve().parents[3]
GENERATOR = Path(os.environ.get("IPCALM_GEN", REPO / "build" / "gen" / "gen"))
BASE_CELL = "ipcalm_tap_1"
PROBE_CELL = "rhigh_probe"
BAND_PROBE_CELL = "rhigh_band_probe"
RPPD_PROBE_CELL = "rppd_probe"
FILL_CELL = "ipcalm_fill_4"

sys.path.insert(0, str(REPO / "gen" / "check"))


def generate(source, name, folder):
    """GDS, LEF and summary of one source as the generator writes them."""
    if not GENERATOR.is_file():
        pytest.fail(f"{GENERATOR} is not built")

    command = [str(GENERATOR), source,
               "--gds", str(folder), "--lef", str(folder), "--summary", str(folder)]
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        pytest.fail(f"generator failed on {name}:\n{result.stdout}{result.stderr}")

    files = SimpleNamespace(gds=folder / f"{name}.gds",
                            lef=folder / f"{name}.lef",
                            summary=folder / f"{name}.json")
    for path in vars(files).values():
        if not path.is_file():
            pytest.fail(f"generator wrote no {path.name}")
    return files


@pytest.fixture(scope="session")
def base(tmp_path_factory):
    """The tap cell as the generator writes it: GDS, LEF and summary."""
    return generate(f"sym/{BASE_CELL}.sym", BASE_CELL, tmp_path_factory.mktemp("base"))


@pytest.fixture(scope="session")
def probe(tmp_path_factory):
    """The rhigh probe cell, the base of the resistor cases."""
    return generate(f"tests/cases/gen/{PROBE_CELL}.sym", PROBE_CELL, tmp_path_factory.mktemp("probe"))


@pytest.fixture(scope="session")
def band_probe(tmp_path_factory):
    """The probe cell with an rhigh in the NWell band, the base of the band cases."""
    return generate(f"tests/cases/gen/{BAND_PROBE_CELL}.sym", BAND_PROBE_CELL, tmp_path_factory.mktemp("band_probe"))


@pytest.fixture(scope="session")
def rppd_probe(tmp_path_factory):
    """The probe cell with two rppd loads stacked in the NWell band, the base of the rppd cases."""
    return generate(f"tests/cases/gen/{RPPD_PROBE_CELL}.sym", RPPD_PROBE_CELL, tmp_path_factory.mktemp("rppd_probe"))


@pytest.fixture(scope="session")
def fill(tmp_path_factory):
    """The four-site fill cell, the base of the fill cases."""
    return generate(f"sym/{FILL_CELL}.sym", FILL_CELL, tmp_path_factory.mktemp("fill"))
