"""Shared set-up for the bench post scripts"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))


def run_folder():
    """Return the run folder: the first argument, else $SIGNOFF_DIR."""
    if len(sys.argv) > 1:
        return Path(sys.argv[1])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("error: no run folder (give it as an argument or set SIGNOFF_DIR)")
    return Path(folder)


def figure(name, value):
    """Print one figure in the form that the sign-off reads."""
    print(f"{name} = {value:.6g}", flush=True)
