# ============================================================================
# conftest.py         generated tap cell as the base of the check tests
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

sys.path.insert(0, str(REPO / "gen" / "check"))


@pytest.fixture(scope="session")
def base(tmp_path_factory):
    """The tap cell as the generator writes it: GDS, LEF and summary."""
    if not GENERATOR.is_file():
        pytest.fail(f"{GENERATOR} is not built")

    folder = tmp_path_factory.mktemp("base")
    command = [str(GENERATOR), f"sym/{BASE_CELL}.sym",
               "--gds", str(folder), "--lef", str(folder), "--summary", str(folder)]
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        pytest.fail(f"generator failed on {BASE_CELL}:\n{result.stdout}{result.stderr}")

    files = SimpleNamespace(gds=folder / f"{BASE_CELL}.gds",
                            lef=folder / f"{BASE_CELL}.lef",
                            summary=folder / f"{BASE_CELL}.json")
    for path in vars(files).values():
        if not path.is_file():
            pytest.fail(f"generator wrote no {path.name}")
    return files
