# ------------------------------------------------------------------
# deck_figures.py: run a check deck and read its printed figures
# ------------------------------------------------------------------

import re
import subprocess


def deck_output(folder, name, deck):
    """Runs DECK in ngspice in FOLDER and returns the lines it printed."""
    path = folder / name
    path.write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=folder, timeout=120)
    return result.stdout.splitlines()


def figures_in(lines):
    """The figures 'name = value' among LINES."""
    figures = {}
    for line in lines:
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_deck(folder, name, deck):
    """Runs DECK in ngspice in FOLDER and returns the figures 'name = value' it printed."""
    return figures_in(deck_output(folder, name, deck))


def lines_between(deck, first, last):
    """The lines of DECK from the one starting with FIRST up to the next starting with LAST."""
    with open(deck) as handle:
        lines = handle.read().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(first))
    stop = next(i for i, line in enumerate(lines) if i > start and line.startswith(last))
    return lines[start:stop]


def control_lines(deck):
    """A bench's own control section, from its save line to .endc."""
    return lines_between(deck, "save ", ".endc")
