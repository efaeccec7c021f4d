"""Row reads at the column output.

Each falling edge of the hold strobe samples the column for the row whose select is high at that
instant. The held output is taken just before the next slot. A read is clean only when its own
pixel did not reset within SETTLE before the hold edge, because the column and the hold capacitor
cannot have settled from such a jump. A clean read is correct when it lies within TOLERANCE of a
smooth curve through the clean reads against their pixels' PD, and the curve's slope is a source
follower's gain. The follower's gain drifts across the swing, so the curve is a quadratic, and
reads that disagree with it are left out of the fit, so one wrong row does not move it.

With the sequencer's guard, a read is kept when VALID is high just before its slot ends, and a
read that is not kept must be followed by a read of the same row. Only kept reads count.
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
    kept: bool = True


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


def take_reads(waves, strobe, output, rows, level, sample_after=1.4e-6, valid=None, valid_after=1.45e-6):
    """One Read a hold edge of the strobe trace. rows: {row: (select trace, PD trace)}; level: logic
    threshold; valid: the VALID trace, sampled valid_after the hold edge, if the sequencer guards reads."""
    reads = []
    for hold in falling_edges(waves.time, waves[strobe], level):
        selected = [row for row, (select, _) in rows.items() if waves.at(select, hold) > level]
        if len(selected) != 1:
            raise MeasurementError(f"{len(selected)} rows are selected at the hold edge at {hold:.4g} s")
        row = selected[0]
        read = Read(row, hold, waves.at(output, hold + sample_after), waves.at(rows[row][1], hold))
        if valid is not None:
            read.kept = waves.at(valid, hold + valid_after) > level
        reads.append(read)
    if not reads:
        raise MeasurementError("the hold strobe never fell, so no row was read")
    return reads


def mark_collisions(reads, resets):
    """Mark each read unclean, in place, when its own pixel reset within SETTLE before the hold edge."""
    for read in reads:
        late = [time for time in resets.get(read.row, []) if read.hold - SETTLE <= time <= read.hold]
        if late:
            read.clean, read.why = False, f"pixel reset {(read.hold - late[-1]) * 1e6:.2f} us before its hold edge"


def settled_curve(reads):
    """The column's output against PD, fitted through the clean reads, and its gain at both ends of their span."""
    clean = [read for read in reads if read.clean]
    if not clean:
        raise MeasurementError("no read is clean, so the settled column is unknown")
    curve, low, high = fit(clean)
    return curve, [float(curve.deriv()(level)) for level in (low, high)]


def wrong_kept(reads, curve):
    """Kept reads that lie beyond TOLERANCE of the settled column for their pixel's PD, collisions or not."""
    return [read for read in reads if read.kept and abs(read.out - curve(read.pd)) > TOLERANCE]


def order_errors(reads, expected_rows):
    """What is wrong with the order of the reads: kept reads must come in the expected order, and a read
    that is not kept must be followed by a read of the same row."""
    errors = []
    kept = [read.row for read in reads if read.kept]
    if kept != list(expected_rows):
        errors.append(f"kept reads came in the order {kept}")
    for read, after in zip(reads, reads[1:] + [None]):
        if not read.kept and (after is None or after.row != read.row):
            errors.append(f"row {read.row} was not kept at {read.hold * 1e6:.2f} us and was not read again")
    return errors


def judge_reads(reads, resets, expected_rows):
    """Mark each read clean and correct in place, and return how many of the expected rows read correctly."""
    mark_collisions(reads, resets)
    if any(read.clean for read in reads):
        curve, gain = settled_curve(reads)
        for read in reads:
            error = read.out - curve(read.pd)
            if not read.clean:
                continue
            if not all(GAIN[0] <= slope <= GAIN[1] for slope in gain):
                read.why = f"the output follows PD with a gain of {gain[0]:.3f} to {gain[1]:.3f}"
            elif abs(error) > TOLERANCE:
                read.why = f"{error * 1e3:+.1f} mV off the curve through the other rows"
            elif not read.kept:
                read.why = "not kept, so the row is read again"
            else:
                read.correct = True
    errors = order_errors(reads, expected_rows)
    if errors:
        for read in reads:
            if read.correct:
                read.correct, read.why = False, errors[0]
    return len({read.row for read in reads if read.correct} & set(expected_rows))
