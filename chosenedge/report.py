# =============================================================================
# report.py -- figure lines for signoff, notes for the log
# =============================================================================

import math
import sys


def figure(name, value):
    """Print one judged figure as 'name = value'."""
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"figure {name} is not a number: {value}")
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    """Say something in the bench log, never on the figure stream."""
    for line in str(text).splitlines() or [""]:
        print(f"# {line}", file=sys.stderr, flush=True)
