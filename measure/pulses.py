"""Logic pulses, such as a pixel's reset output, and their match with the resets seen on PD."""

from dataclasses import dataclass, field

import numpy as np

from .waves import MeasurementError

EARLY = 0.5e-6  # s, a pulse may rise this long before PD leaves its trip level
LATE = 0.2e-6  # s, or this long after PD's release


@dataclass
class Pulse:
    rise: float  # s
    fall: float  # s, or the end of the run for a pulse still high


@dataclass
class Agreement:
    matched: list = field(default_factory=list)  # (reset, pulse) pairs
    missing: list = field(default_factory=list)  # resets on PD with no pulse
    extra: list = field(default_factory=list)  # pulses with no reset on PD

    @property
    def agrees(self):
        return not self.missing and not self.extra


def crossings(time, signal, level):
    """Times at which the signal rises through and falls through a level, interpolated."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if len(time) != len(signal) or len(time) < 2:
        raise MeasurementError("a pulse train needs matching time and voltage of two points or more")
    above = signal > level
    rising, falling = [], []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        share = (level - signal[index]) / (signal[index + 1] - signal[index])
        when = float(time[index] + share * (time[index + 1] - time[index]))
        (rising if above[index + 1] else falling).append(when)
    return rising, falling


def find_pulses(time, signal, high, low=None):
    """Pulses of a logic trace: it rises through `high` and falls back through `low` (hysteresis)."""
    low = high if low is None else low
    if low > high:
        raise MeasurementError(f"the falling threshold {low} V is above the rising one {high} V")
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    rises, _ = crossings(time, signal, high)
    _, falls = crossings(time, signal, low)
    if signal[0] > high:
        raise MeasurementError("the trace starts high, so its first pulse has no rising edge")
    found = []
    for rise in rises:
        if found and rise < found[-1].fall:
            continue
        later = [fall for fall in falls if fall > rise]
        found.append(Pulse(rise, later[0] if later else float(time[-1])))
    return found


def match(resets, pulses, early=EARLY, late=LATE):
    """Pair each reset on PD with the one pulse that rises between its trip and its release.

    resets: trains.Reset objects in time order; pulses: Pulse objects in time order."""
    agreement, free = Agreement(), list(pulses)
    for reset in resets:
        near = [pulse for pulse in free if reset.start - early <= pulse.rise <= reset.peak_time + late]
        if not near:
            agreement.missing.append(reset)
            continue
        agreement.matched.append((reset, near[0]))
        free.remove(near[0])
    agreement.extra = free
    return agreement
