"""Image rejection from the I and Q outputs of a transient run."""

import math
from pathlib import Path

import numpy as np

CONDITION_LIMIT = 1e4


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


def settled_window(time, frequency, settle, min_periods=8, stop=None):
    """(start, stop, periods) of the longest run of whole periods after settle that ends at stop,
    by default the last sample."""
    if frequency <= 0:
        raise ValueError(f"frequency {frequency} is not positive")
    end = time[-1] if stop is None else stop
    if end > time[-1] * (1 + 1e-9):
        raise WaveformError(f"the run ends at {time[-1]:.4g} s, before the window's end at {end:.4g} s")
    period = 1.0 / frequency
    periods = math.floor((end - settle) / period + 1e-9)
    if settle < time[0] or periods < min_periods:
        raise WaveformError(f"the window ends at {end:.4g} s, which leaves {max(periods, 0)} whole periods "
                            f"after {settle:.4g} s, fewer than {min_periods}")
    return end - periods * period, end, periods


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value differ in length or are empty")
    return time, value


def phasor(time, value, frequency, settle, min_periods=8, stop=None):
    """Complex amplitude of the fundamental over whole periods after settle.

    The waveform is interpolated onto a uniform grid of 64 points a period,
    since the simulator's steps are not uniform.
    """
    time, value = _checked(time, value)
    start, stop, periods = settled_window(time, frequency, settle, min_periods, stop)
    points = 64 * periods
    grid = start + (np.arange(points) + 0.5) * ((stop - start) / points)
    samples = np.interp(grid, time, value)
    return 2.0 / points * np.sum(samples * np.exp(-2j * np.pi * frequency * grid))


def sidebands(time, value, carrier, spacing, orders, settle, stop=None):
    """Complex amplitudes at carrier + k * spacing for each k of orders, over the whole carrier
    periods from settle to stop, with the same scale as phasor.

    Each carrier period's phasor is taken first, which drops the carrier's harmonics, and a
    least-squares fit of those phasors then separates the sidebands, so the window need not hold
    whole periods of the spacing.
    """
    time, value = _checked(time, value)
    start, stop, periods = settled_window(time, carrier, settle, 8, stop)
    period = (stop - start) / periods
    grid = start + (np.arange(64 * periods) + 0.5) * (period / 64)
    samples = np.interp(grid, time, value).reshape(periods, 64)
    rotation = np.exp(-2j * np.pi * carrier * grid).reshape(periods, 64)
    envelope = 2.0 / 64 * np.sum(samples * rotation, axis=1)
    centres = start + (np.arange(periods) + 0.5) * period
    basis = np.exp(2j * np.pi * spacing * np.outer(centres, np.asarray(orders, dtype=float)))
    _fitted(basis, f"sidebands {spacing:.4g} Hz apart from {start:.4g} to {stop:.4g} s")
    return dict(zip(orders, np.linalg.lstsq(basis, envelope, rcond=None)[0]))


def tones(time, value, frequencies, start, stop, points=4096):
    """Complex amplitude of each frequency (and the mean, under 0), by a least-squares fit of
    sinusoids over a uniform grid from start to stop, with the same scale as phasor."""
    time, value = _checked(time, value)
    if start < time[0] or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise WaveformError(f"the run from {time[0]:.4g} to {time[-1]:.4g} s does not hold {start:.4g} to {stop:.4g} s")
    grid = np.linspace(start, stop, points)
    columns = [np.ones_like(grid)]
    for frequency in frequencies:
        columns += [np.cos(2 * np.pi * frequency * grid), np.sin(2 * np.pi * frequency * grid)]
    basis = np.column_stack(columns)
    _fitted(basis, f"tones from {start:.4g} to {stop:.4g} s")
    solution = np.linalg.lstsq(basis, np.interp(grid, time, value), rcond=None)[0]
    found = {0: complex(solution[0])}
    for index, frequency in enumerate(frequencies):
        found[frequency] = complex(solution[1 + 2 * index], -solution[2 + 2 * index])
    return found


def _fitted(basis, what):
    # a short window makes the columns nearly alike, and the fit would then amplify any
    # transient left in the run
    if np.linalg.cond(basis) > CONDITION_LIMIT:
        raise WaveformError(f"the window is too short to separate the {what}")


def mean(time, value, frequency, settle, min_periods=8, stop=None):
    """Average over the same whole periods as phasor."""
    time, value = _checked(time, value)
    start, stop, _ = settled_window(time, frequency, settle, min_periods, stop)
    inside = (time >= start) & (time <= stop)
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def extremes(time, value, frequency, settle, min_periods=8, stop=None):
    """(least, greatest) sample over the same whole periods as phasor."""
    time, value = _checked(time, value)
    start, stop, _ = settled_window(time, frequency, settle, min_periods, stop)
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
