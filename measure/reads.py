"""Row reads at the column output.

Each falling edge of the hold strobe samples the column for the row whose select is high at that
instant. The held output is taken just before the next slot. A read is clean only when its own
pixel did not reset within SETTLE before the hold edge, because the column and the hold capacitor
cannot have settled from such a jump. A clean read is correct when it lies within TOLERANCE of a
smooth curve through the clean reads against their pixels' PD, and the curve's slope is a source
follower's gain. The follower's gain drifts across the swing, so the curve is a quadratic, and
reads that disagree with it are left out of the fit, so one wrong row does not move it.
"""

from dataclasses import dataclass

import numpy as np

from .waves import MeasurementError

SETTLE = 2e-6  # s
TOLERANCE = 0.01  # V
GAIN = (0.6, 1.05)  # PD to output, a pMOS source follower and a unity-gain buffer
SPREAD = 0.05  # V, least span of PD that a fit needs


@dataclass
class Read:
    row: int
    hold: float  # s, hold edge
    out: float  # V, held output before the next slot
    pd: float  # V, the row's PD at the hold edge
    clean: bool = True
    correct: bool = False
    why: str = ""


def fit(reads):
    """A smooth curve of the output against PD through the reads that agree with it: a quadratic fitted
    by least squares, dropping the worst read and fitting again while one lies beyond TOLERANCE."""
    kept = list(reads)
    while True:
        levels = np.array([read.pd for read in kept])
        if np.ptp(levels) < SPREAD or len(kept) < 3:
            raise MeasurementError(f"{len(kept)} reads over {np.ptp(levels) * 1e3:.0f} mV of PD are too few to fit the chain")
        curve = np.poly1d(np.polyfit(levels, [read.out for read in kept], 2 if len(kept) > 4 else 1))
        errors = [abs(read.out - curve(read.pd)) for read in kept]
        worst = int(np.argmax(errors))
        if errors[worst] <= TOLERANCE:
            return curve, levels.min(), levels.max()
        kept.pop(worst)


def falling_edges(time, signal, level):
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    above = signal > level
    found = []
    for index in np.nonzero(above[:-1] & ~above[1:])[0]:
        found.append(float(np.interp(level, [signal[index + 1], signal[index]], [time[index + 1], time[index]])))
    return found


def take_reads(waves, strobe, output, rows, level, sample_after=1.4e-6):
    """One Read a hold edge of the strobe trace. rows: {row: (select trace, PD trace)}; level: logic threshold."""
    reads = []
    for hold in falling_edges(waves.time, waves[strobe], level):
        selected = [row for row, (select, _) in rows.items() if waves.at(select, hold) > level]
        if len(selected) != 1:
            raise MeasurementError(f"{len(selected)} rows are selected at the hold edge at {hold:.4g} s")
        row = selected[0]
        reads.append(Read(row, hold, waves.at(output, hold + sample_after), waves.at(rows[row][1], hold)))
    if not reads:
        raise MeasurementError("the hold strobe never fell, so no row was read")
    return reads


def judge_reads(reads, resets, expected_rows):
    """Mark each read clean and correct in place, and return how many of the expected rows read correctly."""
    for read in reads:
        late = [time for time in resets.get(read.row, []) if read.hold - SETTLE <= time <= read.hold]
        if late:
            read.clean, read.why = False, f"pixel reset {(read.hold - late[-1]) * 1e6:.2f} us before its hold edge"
    clean = [read for read in reads if read.clean]
    if clean:
        curve, low, high = fit(clean)
        gain = [float(curve.deriv()(level)) for level in (low, high)]
        for read in clean:
            error = read.out - curve(read.pd)
            if not all(GAIN[0] <= slope <= GAIN[1] for slope in gain):
                read.why = f"the output follows PD with a gain of {gain[0]:.3f} to {gain[1]:.3f}"
            elif abs(error) > TOLERANCE:
                read.why = f"{error * 1e3:+.1f} mV off the curve through the other rows"
            else:
                read.correct = True
    order = [read.row for read in reads]
    if order != list(expected_rows):
        for read in reads:
            if read.correct:
                read.correct, read.why = False, f"rows came in the order {order}"
    return len({read.row for read in reads if read.correct} & set(expected_rows))
