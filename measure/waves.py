"""Loading ngspice raw files."""

from pathlib import Path

import numpy as np
from spicelib import RawRead


class MeasurementError(Exception):
    """A waveform is missing, unreadable or does not hold what a measurement needs."""


class Waves:
    """The traces of one run, by lower-case name, on its axis: time, or a swept source that may fall."""

    def __init__(self, time, traces, axis="time"):
        self.time = np.asarray(time, dtype=float)
        self.traces = {name.lower(): np.asarray(values, dtype=float) for name, values in traces.items()}
        if self.time.ndim != 1 or len(self.time) < 2:
            raise MeasurementError("the run has fewer than two time points")
        step = np.diff(self.time)
        if np.any(step < 0) and (axis == "time" or np.any(step > 0)):
            raise MeasurementError(f"the {axis} axis is not monotonic")
        for name, values in self.traces.items():
            if values.shape != self.time.shape:
                raise MeasurementError(f"trace {name} has {len(values)} points, the time axis {len(self.time)}")

    def __getitem__(self, name):
        try:
            return self.traces[name.lower()]
        except KeyError:
            raise MeasurementError(f"the run has no trace {name}") from None

    def __contains__(self, name):
        return name.lower() in self.traces

    def at(self, name, when):
        """The trace's value at a time, interpolated."""
        if not self.time[0] <= when <= self.time[-1]:
            raise MeasurementError(f"{when:.4g} s is outside the run ({self.time[0]:.4g} to {self.time[-1]:.4g} s)")
        return float(np.interp(when, self.time, self[name]))


def load(path, axis="time"):
    """Every trace of the first plot of an ngspice raw file, on its axis (time, or v(v-sweep) for a DC sweep)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        names = raw.get_trace_names()
        if not names or names[0].lower() != axis:
            raise MeasurementError(f"{path} has no {axis} axis")
        declared = int(raw.get_raw_property("No. Points"))
        traces = {name: raw.get_trace(name).get_wave() for name in names}
    except MeasurementError:
        raise
    except Exception as error:
        raise MeasurementError(f"{path} can't be read: {error}") from None
    time = traces.pop(names[0])
    if len(time) != declared:
        raise MeasurementError(f"{path} holds {len(time)} points of the {declared} that its header declares")
    return Waves(time, traces, axis)
