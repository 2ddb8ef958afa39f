"""Running a bench's post script and reading what it printed"""

import subprocess
import sys


def run_post(script, folder):
    return subprocess.run([sys.executable, str(script), str(folder)], capture_output=True, text=True)


def printed_figures(text):
    """Figures printed as name = number."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name.strip()] = float(value)
    return found
