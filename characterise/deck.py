#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# deck.py                          element and control lines of a run's deck
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from characterise.nfit import MeasurementError                                     # noqa: E402


def deck_lines(path):
    """The element and dot lines of the run's deck, continuations joined, without its control block."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", path.read_text(errors="replace"))
    text = re.sub(r"\n\+", " ", text)
    return [line.split() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def control_lines(path):
    """The lines of the deck's control block, split into words."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    blocks = re.findall(r"(?ims)^\.control\b(.*?)^\.endc\b", path.read_text(errors="replace"))
    if len(blocks) != 1:
        raise MeasurementError(f"{path}: {len(blocks)} control blocks, not one")
    return [line.split() for line in blocks[0].splitlines() if line.strip() and not line.lstrip().startswith("*")]


def instance_nodes(words):
    """(nodes, cell) of an instance line, leaving out its parameters."""
    names = [word for word in words[1:] if "=" not in word]
    return names[:-1], names[-1] if names else ""
