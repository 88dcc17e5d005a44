import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def make(target):
    result = subprocess.run(["make", "--no-print-directory", target], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return result.stdout


def figure(output, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)$", output, re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


# SEARCH IN ICARUS
def test_every_channel_lands_on_the_nearest_code():
    output = make("search-test")
    assert re.search(r"^search: \d+ passed, 0 failed$", output, re.M), output[-2000:]


# D_COSIM SMOKE DECK
def test_the_search_runs_to_done_under_ngspice():
    output = make("cosim")
    # every trial is cleared against the fixed clock, and the tie at code 0 keeps the last trial
    assert figure(output, "bank_code") == 1
    assert figure(output, "error_flag") == 0
    # five counts of 512 reference cycles with their settles and stops, about 2774 cycles
    assert figure(output, "search_us") == pytest.approx(86.7, abs=0.5)


# A CHECKOUT UNDER A FOLDER NAMED WITH CAPITALS
# ngspice lowercases the deck, d_cosim's path too, so the smoke deck must run from such a folder.
def test_the_smoke_deck_runs_from_a_folder_named_with_capitals(tmp_path):
    clone = tmp_path / "KagloClone"
    for part in ("Makefile", "rtl", "tb", "tests/cases/band_select_cosim.sp"):
        source, target = ROOT / part, clone / part
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copyfile(source, target)
    result = subprocess.run(["make", "--no-print-directory", "cosim"], cwd=clone, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    assert "Unable to open" not in result.stdout + result.stderr
    assert figure(result.stdout, "bank_code") == 1
    assert figure(result.stdout, "search_us") == pytest.approx(86.7, abs=0.5)
