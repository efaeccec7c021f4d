"""Self-reset trains at a pixel's PD node.

A reset is a fast rising edge of PD, far steeper than any photocurrent ramp, which only falls. We
find the runs of samples that rise faster than EDGE_SLEW and keep those that lift PD by at least
MIN_LIFT. A train is clean when every ramp ends near the trigger's threshold and every reset
returns PD near VSTI, with no stall and no double fire.
"""

from dataclasses import dataclass

import numpy as np

from .waves import MeasurementError

EDGE_SLEW = 1e6  # V/s; a 10 nA ramp on 120 fF falls at 8e4 V/s
MIN_LIFT = 0.3  # V


@dataclass
class Reset:
    start: float  # s, PD leaves its trip level
    time: float  # s, PD crosses the middle of the edge
    trip: float  # V, lowest PD on the ramp before the edge
    peak: float  # V, highest PD after the edge, before the next ramp
    peak_time: float  # s, the release: PD starts to fall again


def find_resets(time, pd, edge_slew=EDGE_SLEW, min_lift=MIN_LIFT):
    time, pd = np.asarray(time, dtype=float), np.asarray(pd, dtype=float)
    if len(time) != len(pd) or len(time) < 3:
        raise MeasurementError("a reset train needs matching time and voltage of three points or more")
    step = np.diff(time)
    slope = np.divide(np.diff(pd), step, out=np.zeros_like(step), where=step > 0)
    rising = slope > edge_slew

    # group rising steps into edges
    edges, index = [], 0
    while index < len(rising):
        if not rising[index]:
            index += 1
            continue
        first = index
        while index < len(rising) and rising[index]:
            index += 1
        edges.append((first, index))

    resets, ramp_start = [], 0
    for first, last in edges:
        lift = pd[last] - pd[first]
        if lift < min_lift:
            continue
        ramp = slice(ramp_start, first + 1)
        trip_index = ramp.start + int(np.argmin(pd[ramp]))

        # release: highest point after the edge and before PD falls by more than a tenth of the lift
        after = last
        while after + 1 < len(pd) and pd[after + 1] > np.max(pd[last:after + 1]) - 0.1 * lift:
            after += 1
        peak_index = last + int(np.argmax(pd[last:after + 1]))

        middle = pd[first] + lift / 2
        crossing = first + int(np.argmax(pd[first:last + 1] >= middle))
        when = np.interp(middle, pd[crossing - 1:crossing + 1], time[crossing - 1:crossing + 1]) if crossing > first else time[first]
        resets.append(Reset(time[trip_index], float(when), float(pd[trip_index]), float(pd[peak_index]), float(time[peak_index])))
        ramp_start = peak_index
    return resets


def period(resets):
    """Mean time between resets."""
    if len(resets) < 2:
        raise MeasurementError(f"a period needs two resets or more, and the train has {len(resets)}")
    return float(np.mean(np.diff([reset.time for reset in resets])))


def dead_times(time, pd, resets, threshold):
    """For each reset, the time from PD's last fall through the static threshold to the release."""
    time, pd = np.asarray(time, dtype=float), np.asarray(pd, dtype=float)
    found = []
    for reset in resets:
        before = np.nonzero((time <= reset.time) & (pd >= threshold))[0]
        if len(before) == 0 or before[-1] + 1 >= len(pd):
            raise MeasurementError(f"PD never stands above {threshold:.3f} V before the reset at {reset.time:.4g} s")
        index = before[-1]
        crossing = np.interp(threshold, [pd[index + 1], pd[index]], [time[index + 1], time[index]])
        found.append(reset.peak_time - crossing)
    return found


@dataclass
class Verdict:
    clean: bool
    why: str


def judge_train(time, pd, resets, threshold, vsti, least=1, trip_tolerance=0.05, reset_tolerance=0.1, spread=0.2):
    """Whether a train is clean: enough resets, each from near the threshold back to near VSTI, even spacing, no stall."""
    if len(resets) < least:
        return Verdict(False, f"{len(resets)} resets, fewer than {least}")
    for reset in resets:
        if abs(reset.trip - threshold) > trip_tolerance:
            return Verdict(False, f"reset at {reset.time:.4g} s fired from {reset.trip:.3f} V, {threshold:.3f} V expected")
        if reset.peak < vsti - reset_tolerance:
            return Verdict(False, f"reset at {reset.time:.4g} s reached only {reset.peak:.3f} V of {vsti:.3f} V")
    gaps = np.diff([reset.time for reset in resets])
    if len(gaps) >= 2 and np.max(gaps) > (1 + spread) * np.min(gaps):
        return Verdict(False, f"reset intervals range from {np.min(gaps):.4g} to {np.max(gaps):.4g} s under steady light")
    lowest = float(np.min(pd))
    if lowest < threshold - trip_tolerance:
        return Verdict(False, f"PD fell to {lowest:.3f} V, below the threshold {threshold:.3f} V")
    return Verdict(True, f"{len(resets)} clean resets")
