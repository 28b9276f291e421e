# =============================================================================
# measure.py  waveform measurements for the stage benches
# =============================================================================

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or a file that gives no trustworthy figure."""


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def read_wrdata(path, names, complex_values=False, min_rows=2):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The first line holds the scale name and each vector's name (twice for a
    complex vector, as real and imaginary columns). Returns the scale and a
    dict of arrays keyed by the requested names, in lower case.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")

    header = [token.lower() for token in lines[0]]
    names = [name.lower() for name in names]
    width = 2 if complex_values else 1
    expected = [name for name in names for _ in range(width)]
    if header[1:] != expected or header[0] not in ("time", "frequency"):
        raise MeasureError(f"{path}: header {' '.join(lines[0])} does not match {' '.join(names)}")

    rows = lines[1:]
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, fewer than {min_rows}")
    columns = len(header)
    for number, row in enumerate(rows, start=2):
        if len(row) != columns:
            raise MeasureError(f"{path}: line {number} has {len(row)} columns, not {columns}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: not a number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")

    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: scale does not increase")

    vectors = {}
    for index, name in enumerate(names):
        column = 1 + width * index
        if complex_values:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            vectors[name] = data[:, column]
    return scale, vectors


# -----------------------------------------------------------------------------
# Residues
# -----------------------------------------------------------------------------

def residue_error(t, v, times, ideal, full_scale):
    """Worst residue error after their mean, in % of full scale, and that mean.

    Each residue is read from v at its time in `times` and compared with its
    entry in `ideal`, as the stage benches judge a sequence of conversions.
    """
    if len(times) != len(ideal) or len(times) < 2:
        raise MeasureError(f"{len(times)} reading times for {len(ideal)} ideal residues")
    if not full_scale > 0:
        raise MeasureError(f"full scale {full_scale} is not positive")
    errors = np.array([value_at(t, v, time) - level for time, level in zip(times, ideal)])
    mean = float(errors.mean())
    return float(np.max(np.abs(errors - mean))) / full_scale * 100.0, mean


# -----------------------------------------------------------------------------
# Time domain
# -----------------------------------------------------------------------------

def value_at(t, v, time):
    """Linear interpolation of v at one time inside the record."""
    if not t[0] <= time <= t[-1]:
        raise MeasureError(f"time {time:.4g} s outside the record {t[0]:.4g} to {t[-1]:.4g} s")
    return float(np.interp(time, t, v))


def crossing_time(t, v, edge, after=None, low=None, high=None):
    """First time after `after` that v crosses 50% of its swing on the given edge.

    The swing is low to high, by default the least and greatest values of the
    record. edge is "rise" or "fall".
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    low = float(np.min(v)) if low is None else low
    high = float(np.max(v)) if high is None else high
    if not high > low:
        raise MeasureError("the clock has no swing")
    level = 0.5 * (low + high)

    above = v >= level
    if edge == "rise":
        starts = np.flatnonzero(~above[:-1] & above[1:])
    else:
        starts = np.flatnonzero(above[:-1] & ~above[1:])
    for index in starts:
        t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
        time = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if after is None or time >= after:
            return float(time)
    raise MeasureError(f"no {edge} edge through {level:.4g} V" + ("" if after is None else f" after {after:.4g} s"))


def settle_time(t, v, t_start, v_final, tol):
    """Last time at which |v - v_final| exceeds tol, less t_start.

    The exit into the band is interpolated between the last sample outside
    and the first inside.
    """
    if tol <= 0:
        raise MeasureError("tolerance must be positive")
    error = v - v_final
    outside = np.abs(error) > tol
    if np.all(outside):
        raise MeasureError(f"never within {tol:.3g} V of {v_final:.6g} V")
    if outside[-1]:
        raise MeasureError(f"record ends {error[-1]:.3g} V from {v_final:.6g} V, outside the band")
    last = np.flatnonzero(outside)
    if last.size == 0:
        raise MeasureError("inside the band over the whole record, no step")

    index = last[-1]
    level = math.copysign(tol, error[index])
    fraction = (error[index] - level) / (error[index] - error[index + 1])
    time = t[index] + fraction * (t[index + 1] - t[index])
    if time <= t_start:
        raise MeasureError(f"settled at {time:.4g} s, before the start at {t_start:.4g} s")
    return float(time - t_start)


def peak_overshoot(t, v, t_start, v_final, step):
    """Largest excursion of v beyond v_final after t_start, in % of the step.

    The excursion is taken in the step's own direction, so a rising step that
    never passes its final value gives zero or less.
    """
    if step == 0:
        raise MeasureError("step must not be zero")
    after = t >= t_start
    if np.count_nonzero(after) < 2:
        raise MeasureError(f"fewer than two samples after {t_start:.4g} s")
    beyond = (v[after] - v_final) * math.copysign(1.0, step)
    return 100.0 * float(np.max(beyond)) / abs(step)


def residual_overshoot(t, v, t_read, t_end, step):
    """(v(t_read) - v(t_end)) / step in % of the step, signed."""
    if step == 0:
        raise MeasureError("step must not be zero")
    if not t_read < t_end:
        raise MeasureError("the read must come before the end of the phase")
    return 100.0 * (value_at(t, v, t_read) - value_at(t, v, t_end)) / step


def choose_code(overshoot, tie=1e-4):
    """Code with the smallest |residual overshoot|, the lower code on a tie.

    overshoot maps code to residual overshoot in % of the step. Codes whose
    magnitude is within `tie` (% of the step) of the smallest count as tied.
    """
    if not overshoot:
        raise MeasureError("no codes to choose from")
    for code, value in overshoot.items():
        if not math.isfinite(value):
            raise MeasureError(f"code {code}: overshoot is {value}")
    best = min(abs(value) for value in overshoot.values())
    return min(code for code, value in overshoot.items() if abs(value) <= best + tie)


def noisy_choices(overshoot, reading_rms, trials, seed, tie=1e-4):
    """Codes that choose_code picks when each reading carries Gaussian noise.

    Every code's overshoot is the difference of two readings, so each trial
    adds two independent draws of reading_rms (% of the step) to it. Returns
    one chosen code a trial, from a generator seeded with `seed`.
    """
    if not overshoot:
        raise MeasureError("no codes to choose from")
    if not (math.isfinite(reading_rms) and reading_rms >= 0):
        raise MeasureError(f"reading noise must be finite and not negative, not {reading_rms}")
    if trials < 1:
        raise MeasureError(f"{trials} trials, fewer than one")
    rng = np.random.default_rng(seed)
    codes = sorted(overshoot)
    chosen = []
    for _ in range(trials):
        early = rng.normal(0.0, reading_rms, len(codes))
        end = rng.normal(0.0, reading_rms, len(codes))
        noisy = {code: overshoot[code] + early[i] - end[i] for i, code in enumerate(codes)}
        chosen.append(choose_code(noisy, tie))
    return np.array(chosen)


def choice_agreement(overshoot, reading_rms, trials, seed):
    """Share of noisy trials, in %, that pick the noiseless code."""
    chosen = noisy_choices(overshoot, reading_rms, trials, seed)
    return 100.0 * float(np.mean(chosen == choose_code(overshoot)))


def integer_codes(values):
    """The keys of values in rising order, each of which must be an integer."""
    for code in values:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
            raise MeasureError(f"code {code!r} is not an integer")
    return sorted(values)


def picked_codes(overshoot, reading_rms, trials, seed):
    """Every code that the noisy procedure picks at least once, with its count.

    Returns a dict of code to the number of trials that picked it, in rising
    code order. The trials are those of noisy_choices with the same seed.
    """
    integer_codes(overshoot)
    chosen = noisy_choices(overshoot, reading_rms, trials, seed)
    codes, counts = np.unique(chosen, return_counts=True)
    return {int(code): int(count) for code, count in zip(codes, counts)}


def reading_margin(overshoot, code, reading_rms):
    """Least |overshoot(code) - overshoot(neighbour)| over the reading noise.

    The neighbours are code - 1 and code + 1, or the one of them that exists
    at either end of the range. The codes must run without a gap.
    """
    if not (math.isfinite(reading_rms) and reading_rms > 0):
        raise MeasureError(f"reading noise must be finite and positive, not {reading_rms}")
    codes = integer_codes(overshoot)
    if len(codes) < 2 or codes != list(range(codes[0], codes[0] + len(codes))):
        raise MeasureError(f"codes {codes} are not a run of two or more")
    if code not in overshoot:
        raise MeasureError(f"code {code} has no reading")
    neighbours = [other for other in (code - 1, code + 1) if other in overshoot]
    for other in [code] + neighbours:
        if not math.isfinite(overshoot[other]):
            raise MeasureError(f"code {other}: overshoot is {overshoot[other]}")
    return min(abs(overshoot[code] - overshoot[other]) for other in neighbours) / reading_rms


def worst_code(values):
    """Code with the greatest value, the lower code on an exact tie."""
    if not values:
        raise MeasureError("no codes to judge")
    for code, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"code {code}: value is {value}")
    worst = max(values.values())
    return min(code for code, value in values.items() if value == worst)


# -----------------------------------------------------------------------------
# Loop gain
# -----------------------------------------------------------------------------

def double_injection(vx, vy, ix, iy):
    """Loop gain T from Middlebrook's voltage and current injection at one point.

    x is the side of the break that leads into the amplifier's input and y the
    side that the loop returns on. vx and vy are the node voltages of the
    voltage-injection run. ix and iy are the currents of the current-injection
    run, both counted in the direction of signal flow, from y towards x (iy
    leaves the y side, ix enters the x side, and the injected current is
    ix - iy). With Tv = -vy/vx and Ti = -iy/ix, T = (Tv Ti - 1)/(Tv + Ti + 2),
    which is positive at low frequency for negative feedback.
    """
    tv = -np.asarray(vy) / np.asarray(vx)
    ti = -np.asarray(iy) / np.asarray(ix)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def unity_crossings(f, loop):
    """Frequencies at which |T| passes 0 dB, interpolated on log f."""
    magnitude = 20.0 * np.log10(np.abs(loop))
    above = magnitude > 0
    crossings = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        m0, m1 = magnitude[index], magnitude[index + 1]
        l0, l1 = math.log10(f[index]), math.log10(f[index + 1])
        crossings.append(10 ** (l0 + (0 - m0) * (l1 - l0) / (m1 - m0)))
    return crossings


def phase_margin(f, loop):
    """Crossover frequency and phase margin of T.

    The phase is unwrapped from the lowest frequency. Anything but a single
    crossing from above 0 dB to below it fails, and so does a low-frequency
    phase more than 90 degrees from zero (positive feedback).
    """
    f = np.asarray(f, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if f.size < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("frequencies must be positive and increasing")
    if not np.all(np.isfinite(loop)) or np.any(loop == 0):
        raise MeasureError("loop gain has a zero, NaN or infinite value")

    crossings = unity_crossings(f, loop)
    if len(crossings) != 1:
        raise MeasureError(f"{len(crossings)} crossings of 0 dB, not one")
    if abs(loop[0]) <= 1:
        raise MeasureError("loop gain rises through 0 dB")

    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"low-frequency phase {phase[0]:.1f} deg, the loop is not negative feedback")
    crossover = crossings[0]
    phase_at = float(np.interp(math.log10(crossover), np.log10(f), phase))
    return crossover, 180.0 + phase_at
