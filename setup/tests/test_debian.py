# ============================================================================
# test_debian.py      make's Debian package step on faked package queries
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
STUBS = REPO / "tests" / "cases" / "setup" / "bin"
STAMP = Path("build/setup/debian.ok")


def makefile_packages():
    text = (REPO / "Makefile").read_text()
    match = re.search(r"^DEBIAN_PACKAGES\s*:=\s*(.+)$", text, re.MULTILINE)
    return match.group(1).split()


PACKAGES = makefile_packages()
ABSENT = "libgtest-dev"


@pytest.fixture
def tree(tmp_path):
    """A copy of the parts of the project that make's setup reads."""
    for name in ("Makefile", "block/block.mk", "requirements.txt", "setup/debian.sh"):
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(REPO / name, target)
    return tmp_path


def run_make(tree, *targets, path=None, **stub):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("MAKE") and not key.startswith("STUB_")}
    environment["PATH"] = path or f"{STUBS}:{os.environ['PATH']}"
    environment["STUB_LOG"] = str(tree / "apt.log")
    environment["STUB_STATE"] = str(tree / "installed")
    environment.update({f"STUB_{key.upper()}": value for key, value in stub.items()})
    return subprocess.run(["make", *targets], cwd=tree, env=environment,
                          capture_output=True, text=True, timeout=120)


def apt_calls(tree):
    log = tree / "apt.log"
    return log.read_text().splitlines() if log.exists() else []


def test_absent_package_is_in_the_makefile_list():
    assert ABSENT in PACKAGES


def test_absent_package_stops_make_with_one_line(tree):
    result = run_make(tree, uid="1000", absent=ABSENT)

    assert result.returncode != 0
    lines = [line for line in result.stderr.splitlines() if not line.startswith("make")]
    assert lines == [f"missing Debian packages: {ABSENT}; as root run: "
                     f"apt-get update && apt-get install -y {ABSENT}"]
    assert result.stdout == ""
    assert not (tree / STAMP).exists()
    assert not (tree / "build" / "venv").exists()
    assert apt_calls(tree) == []


def test_two_absent_packages_in_makefile_order(tree):
    first, second = PACKAGES[0], PACKAGES[-1]
    result = run_make(tree, uid="1000", absent=f"{second} {first}")

    assert result.returncode != 0
    assert f"missing Debian packages: {first} {second};" in result.stderr
    assert f"apt-get install -y {first} {second}" in result.stderr


@pytest.mark.parametrize("state", ["removed", "garbled"])
def test_package_not_fully_installed_counts_as_absent(tree, state):
    result = run_make(tree, uid="1000", **{state: ABSENT})

    assert result.returncode != 0
    assert f"missing Debian packages: {ABSENT};" in result.stderr


def test_all_present_prints_nothing_and_stamps(tree):
    result = run_make(tree, str(STAMP), uid="1000")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "" and result.stderr == ""
    assert (tree / STAMP).exists()

    again = run_make(tree, str(STAMP), uid="1000", absent=ABSENT)
    assert again.returncode == 0
    assert again.stdout.strip() == f"make: '{STAMP}' is up to date."


def test_root_installs_the_absent_package(tree):
    result = run_make(tree, str(STAMP), uid="0", absent=ABSENT, apt="install")

    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"installing Debian packages: {ABSENT}"]
    assert apt_calls(tree) == ["update -qq", f"install -y -qq {ABSENT}"]
    assert (tree / STAMP).exists()


def test_root_apt_failure_stops_make(tree):
    result = run_make(tree, uid="0", absent=ABSENT, apt="fail")

    assert result.returncode != 0
    assert f"apt-get could not install: {ABSENT}" in result.stderr
    assert not (tree / STAMP).exists()


def test_root_package_still_absent_after_apt_stops_make(tree):
    result = run_make(tree, uid="0", absent=ABSENT, apt="noop")

    assert result.returncode != 0
    assert f"still missing after apt-get install: {ABSENT}" in result.stderr
    assert not (tree / STAMP).exists()


def test_no_dpkg_query_stops_make(tree):
    tools = tree / "tools"
    tools.mkdir()
    for name in ("make", "bash", "sh", "env", "mkdir", "touch"):
        (tools / name).symlink_to(shutil.which(name))
    (tools / "id").symlink_to(STUBS / "id")

    result = run_make(tree, path=str(tools), uid="1000")

    assert result.returncode != 0
    assert "dpkg-query not found" in result.stderr
    assert not (tree / STAMP).exists()


def test_no_packages_given_fails(tree):
    result = subprocess.run([str(tree / "setup" / "debian.sh")],
                            capture_output=True, text=True, timeout=30)
    assert result.returncode != 0
    assert "no packages given" in result.stderr


def test_readme_lists_the_makefile_packages():
    text = " ".join((REPO / "README.md").read_text().split())
    match = re.search(r"the Debian packages `([^`]+)`", text)
    assert match, "README names no Debian packages"
    assert match.group(1).split() == PACKAGES
