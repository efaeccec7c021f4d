"""Fits of the pixel model's parameters to transistor runs, and its parameter file."""

import math
import re

import numpy as np

from .waves import MeasurementError

ELECTRON = 1.602176634e-19
RELAX_RATE = 1e3  # V/s of the source's relaxation at source_rest, as in model/pixel_model.sv

NAMES = (
    "capacitance_fixed", "junction_capacitance", "junction_potential", "junction_grading",
    "leakage", "temperature", "reset_level", "trip_static", "trip_delay", "reset_time",
    "trip_white", "trip_flicker", "flicker_low", "flicker_high", "read_noise_estimate",
    "source_follow", "source_couple", "source_rest", "source_slope", "source_read",
    "source_read_time", "reset_hold", "light_hold",
)


def figures(log, name):
    """Every value echoed as 'name = v1 v2 ...' in an ngspice log, as lists of floats."""
    found = []
    for line in re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(.*)$", log):
        try:
            found.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasurementError(f"'{name} = {line.strip()}' in the ngspice log is not a list of numbers") from None
    if not found:
        raise MeasurementError(f"the ngspice log has no line '{name} = ...'")
    return found


def figure(log, name):
    """The one value echoed as 'name = v'."""
    found = figures(log, name)
    if len(found) != 1 or len(found[0]) != 1:
        raise MeasurementError(f"the ngspice log holds {len(found)} lines '{name} = ...', one number expected")
    if not math.isfinite(found[0][0]):
        raise MeasurementError(f"{name} is {found[0][0]}")
    return found[0][0]


def junction_capacitance(volts, potential, grading):
    return 1.0 / (1.0 + np.asarray(volts, dtype=float) / potential) ** grading


def fit_capacitance(volts, capacitances):
    """C(V) = fixed + C_j0 / (1 + V / phi)^m by least squares: a grid over phi and m, with the two
    capacitances linear at each point. Returns fixed, C_j0, phi, m and the rms error in percent.

    The node is mostly MIM capacitor, so a nearly flat C(V) would fit as well with phi and m far
    outside a junction's range. The grid keeps them to 0.5 to 1.2 V and 0.2 to 0.7."""
    volts = np.asarray(volts, dtype=float)
    capacitances = np.asarray(capacitances, dtype=float)
    if volts.shape != capacitances.shape or len(volts) < 5:
        raise MeasurementError(f"C(V) needs five points or more, {len(volts)} given")
    if not np.all(np.isfinite(capacitances)) or np.any(capacitances <= 0) or np.any(volts <= 0):
        raise MeasurementError("C(V) holds a capacitance or a voltage that is not positive")

    best = None
    for potential in np.linspace(0.5, 1.2, 36):
        for grading in np.linspace(0.2, 0.7, 51):
            shape = junction_capacitance(volts, potential, grading)
            matrix = np.column_stack([np.ones_like(volts), shape])
            (fixed, junction), *_ = np.linalg.lstsq(matrix, capacitances, rcond=None)
            if fixed <= 0 or junction < 0:
                continue
            error = float(np.sqrt(np.mean((matrix @ [fixed, junction] / capacitances - 1) ** 2)))
            if best is None or error < best[-1]:
                best = (float(fixed), float(junction), float(potential), float(grading), error)
    if best is None:
        raise MeasurementError("no junction law with positive capacitances fits C(V)")
    return best[:4] + (100 * best[4],)


def node_charge(volts, fixed, junction, potential, grading):
    exponent = 1.0 - grading
    return fixed * volts + junction * potential / exponent * ((1.0 + volts / potential) ** exponent - 1.0)


def node_voltage(charge, fixed, junction, potential, grading):
    """The inverse of node_charge, by Newton's method."""
    volts = 1.0
    for _ in range(50):
        step = (charge - node_charge(volts, fixed, junction, potential, grading)) / (
            fixed + junction * float(junction_capacitance(volts, potential, grading)))
        volts += step
        if abs(step) < 1e-12:
            return float(volts)
    raise MeasurementError(f"no node voltage holds {charge:.4e} C")


def fit_relaxation(lag, rate):
    """The source's relaxation law -d(lag)/dt = RELAX_RATE exp((lag - rest) / slope), fitted on
    ln(rate) against the lag. rate is positive, in V/s. Returns rest and slope, V."""
    lag = np.asarray(lag, dtype=float)
    rate = np.asarray(rate, dtype=float)
    keep = np.isfinite(lag) & np.isfinite(rate) & (rate > 0)
    if np.count_nonzero(keep) < 10 or np.ptp(lag[keep]) < 5e-3:
        raise MeasurementError(f"the source's relaxation has {np.count_nonzero(keep)} usable points over "
                               f"{1e3 * np.ptp(lag[keep]) if np.any(keep) else 0:.1f} mV, too few to fit")
    gain, offset = np.polyfit(lag[keep], np.log(rate[keep]), 1)
    if gain <= 0:
        raise MeasurementError("the source relaxes more slowly at a larger lag, which the follower's law can't give")
    slope = 1.0 / gain
    rest = slope * (math.log(RELAX_RATE) - offset)
    return float(rest), float(slope)


def fit_reset_hold(held, lights, settle, leakage):
    """How long the reset switch supplies the light after a trip, and the reset level's node
    charge, from ramps at two lights.

    held[k] is the node charge `settle` after the trip at lights[k]. The switch supplies the light
    for `hold` after the trip, and PD then falls from the reset level, so that
    held[k] + (lights[k] + leakage) * (settle - hold) is the same charge at both lights."""
    (charge_a, charge_b), (light_a, light_b) = held, lights
    if not (light_a > 0 and light_b > 0 and abs(light_a - light_b) > 0.1 * max(light_a, light_b)):
        raise MeasurementError(f"lights of {light_a:.3e} and {light_b:.3e} A are not two distinct photocurrents")
    falling = (charge_a - charge_b) / (light_b - light_a)
    hold = settle - falling
    if not 0 < hold < settle:
        raise MeasurementError(f"the ramps at two lights put the reset switch's hold at {1e6 * hold:.3f} us, "
                               f"outside 0 to {1e6 * settle:.1f} us")
    return float(hold), float(charge_a + (light_a + leakage) * falling)


def fit_hold(offset, pd_moved, source, pd, follow, couple, capacitance, release):
    """How long the reset switch goes on holding PD after a reset starts, s.

    The arguments are sampled at the times `offset` after the start of a reset that falls inside a
    read, up to the end of that read. pd_moved is PD less that of a reset without a read at the same
    offset, source and pd are the waveforms of the run with the read. SRC goes on slewing up after
    the reset, and only the part of its rise that comes after the switch lets go reaches PD through
    couple. The hold is where the rise still to come matches PD's final move."""
    offset, pd_moved, source, pd = (np.asarray(values, dtype=float) for values in (offset, pd_moved, source, pd))
    if not (offset.shape == pd_moved.shape == source.shape == pd.shape) or len(offset) < 10:
        raise MeasurementError("the waveforms for the reset hold are not of one length of ten points or more")
    if not np.all(np.isfinite(np.concatenate([pd_moved, source, pd]))) or np.any(np.diff(offset) <= 0):
        raise MeasurementError("the waveforms for the reset hold are not finite on a rising time axis")
    if couple <= 0 or capacitance <= 0 or not 0 <= follow < 1:
        raise MeasurementError(f"coupling {couple:.3e} F, node {capacitance:.3e} F or follow {follow:.3f} out of range")
    kept = offset >= release
    if np.count_nonzero(kept) < 10:
        raise MeasurementError("the read ends before the reset releases PD")
    offset, pd_moved, source, pd = offset[kept], pd_moved[kept], source[kept], pd[kept]
    rise = source - follow * pd
    still = rise[-1] - rise
    reached = pd_moved[-1] * capacitance / couple
    if still[0] <= 0:
        raise MeasurementError(f"SRC does not rise after the reset ({still[0]:.3f} V), so the hold can't be seen")
    if reached >= still[0]:
        return float(release)
    # A small move below the unread run means that none of the rise reached PD: the switch held
    # it to the end of the rise. A larger one is not the switch's doing.
    if reached < -0.25 * still[0]:
        raise MeasurementError(f"PD moved by {1e3 * pd_moved[-1]:.2f} mV against a reset without a read, more than "
                               f"a quarter of what SRC's whole rise would couple in the other way")
    return float(offset[np.argmax(still <= max(reached, 0.0))])


def write_parameters(path, values, heading):
    """The model's parameter file: a heading, then 'name value' in the model's order."""
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasurementError(f"no value for {', '.join(missing)}")
    lines = [f"# {line}" for line in heading]
    for name in NAMES:
        value = float(values[name])
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
        lines.append(f"{name:22s} {value:.6e}")
    path.write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """A parameter file back, with the model's rules: known names once each, one number a line."""
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in NAMES or words[0] in values:
            raise MeasurementError(f"{path} line {number} is not a known 'name value' given once: {line}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise MeasurementError(f"{path} line {number}: {words[1]} is not a number") from None
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasurementError(f"{path} has no value for {', '.join(missing)}")
    return values


def frame_totals(trips, current, resets):
    """Charge of each run of `resets` consecutive periods (frames sharing their end trips), e-."""
    trips = np.asarray(trips, dtype=float)
    frames = (len(trips) - 1) // resets
    if frames < 1:
        raise MeasurementError(f"{len(trips)} trips hold no frame of {resets} resets")
    ends = trips[: frames * resets + 1 : resets]
    return current * np.diff(ends) / ELECTRON
