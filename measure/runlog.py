"""What an ngspice log says about a run: its cost, and whether its operating point converged."""

import re

from .waves import MeasurementError

FALLBACK = "Transient op started"
COUNTS = {
    "accepted": r"^Accepted timepoints = (\d+)\s*$",
    "rejected": r"^Rejected timepoints = (\d+)\s*$",
    "seconds": r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$",
}


def statistics(log):
    """Accepted and rejected time steps and the analysis time from ngspice's 'rusage everything' report."""
    found = {}
    for key, pattern in COUNTS.items():
        matches = re.findall(pattern, log, flags=re.MULTILINE)
        if len(matches) != 1:
            raise MeasurementError(f"the ngspice log holds {len(matches)} lines matching '{pattern}', one expected")
        try:
            found[key] = float(matches[0])
        except ValueError:
            raise MeasurementError(f"'{matches[0]}' in the ngspice log is not a number") from None
    return found


def fell_back(log):
    """Whether ngspice reached the operating point only by its transient fallback."""
    return FALLBACK in log
