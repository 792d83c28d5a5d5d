# ------------------------------------------------------------------
# deck_figures.py: run a check deck and read its printed figures
# ------------------------------------------------------------------

import re
import subprocess


def run_deck(folder, name, deck):
    """Runs DECK in ngspice in FOLDER and returns the figures 'name = value' it printed."""
    path = folder / name
    path.write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=folder, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures
