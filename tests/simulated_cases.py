import shutil
import subprocess
import tempfile
from pathlib import Path

DECKS = Path(__file__).parent / "cases"
_folder = None


def folder():
    """The raw files of the decks in tests/cases, made afresh by ngspice once a session."""
    global _folder
    if _folder is None:
        made = Path(tempfile.mkdtemp(prefix="kaglo_cases_"))
        for deck in ("rc_raw.sp", "lc_ring.sp"):
            shutil.copy(DECKS / deck, made)
            subprocess.run(["ngspice", "-b", deck], cwd=made, check=True, capture_output=True, timeout=120)
        _folder = made
    return _folder
