import re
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
