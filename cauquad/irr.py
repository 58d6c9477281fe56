"""Image rejection from the I and Q outputs of a transient run."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform that is missing, truncated or unreadable."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors over one time axis.

    wrdata writes a time column before every vector, so a row holds
    2 * len(names) numbers.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise WaveformError(f"{path}:{number}: {len(words)} columns, expected {2 * len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: holds {len(rows)} rows, too few for a waveform")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: holds a value that is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def settled_window(time, frequency, settle, min_periods=8):
    """(start, stop, periods) of the longest run of whole periods after settle that ends at the last sample."""
    if frequency <= 0:
        raise ValueError(f"frequency {frequency} is not positive")
    period = 1.0 / frequency
    periods = math.floor((time[-1] - settle) / period + 1e-9)
    if settle < time[0] or periods < min_periods:
        raise WaveformError(f"the run ends at {time[-1]:.4g} s, which leaves {max(periods, 0)} whole periods "
                            f"after {settle:.4g} s, fewer than {min_periods}")
    return time[-1] - periods * period, time[-1], periods


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value differ in length or are empty")
    return time, value


def phasor(time, value, frequency, settle, min_periods=8):
    """Complex amplitude of the fundamental over whole periods after settle.

    The waveform is interpolated onto a uniform grid of 64 points a period,
    since the simulator's steps are not uniform.
    """
    time, value = _checked(time, value)
    start, stop, periods = settled_window(time, frequency, settle, min_periods)
    points = 64 * periods
    grid = start + (np.arange(points) + 0.5) * ((stop - start) / points)
    samples = np.interp(grid, time, value)
    return 2.0 / points * np.sum(samples * np.exp(-2j * np.pi * frequency * grid))


def mean(time, value, frequency, settle, min_periods=8):
    """Average over the same whole periods as phasor."""
    time, value = _checked(time, value)
    start, stop, _ = settled_window(time, frequency, settle, min_periods)
    inside = (time >= start) & (time <= stop)
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def extremes(time, value, frequency, settle, min_periods=8):
    """(least, greatest) sample over the same whole periods as phasor."""
    time, value = _checked(time, value)
    start, stop, _ = settled_window(time, frequency, settle, min_periods)
    inside = value[(time >= start) & (time <= stop)]
    return float(inside.min()), float(inside.max())


def irr_db(i_phasor, q_phasor):
    """IRR from the I and Q phasors, with Q leading I by 90 degrees.

    alpha = |Q|/|I| and theta = arg(Q/I) - 90 degrees, so swapped outputs
    give a negative IRR.
    """
    if i_phasor == 0 or q_phasor == 0:
        raise WaveformError("an output has no fundamental")
    ratio = q_phasor / i_phasor
    alpha = abs(ratio)
    theta = np.angle(ratio) - np.pi / 2
    return irr_from_errors(alpha, theta)


def irr_from_errors(alpha, theta):
    """IRR in dB from the amplitude ratio alpha and phase error theta in radians."""
    upper = 1 + 2 * alpha * math.cos(theta) + alpha ** 2
    lower = 1 - 2 * alpha * math.cos(theta) + alpha ** 2
    if lower <= 0:
        return math.inf
    return 10 * math.log10(upper / lower)


def quadrature_error(i_phasor, q_phasor):
    """Root of amplitude error squared plus phase error (radians) squared."""
    ratio = q_phasor / i_phasor
    return math.hypot(abs(ratio) - 1, float(np.angle(ratio * -1j)))


def worst(values, lowest=True):
    """The lowest (or highest) of named values, as (name, value)."""
    if not values:
        raise ValueError("no values to pick from")
    for name, value in values.items():
        if value is None or math.isnan(value):
            raise WaveformError(f"{name} has no value")
    pick = min if lowest else max
    name = pick(values, key=values.get)
    return name, values[name]
