# ============================================================================
# model_params.py  --  channel model parameters from block simulations
# ============================================================================
"""Readers and fits that turn the block runs into channel model parameters.

Every reader takes a file written by ngspice ``wrdata`` with ``wr_singlescale``
and ``wr_vecnames`` set: a line of names, then the scale and one column for
each real vector or two (real, imaginary) for each complex one.
"""

import math

import numpy as np

from wrdata import WrdataError, read_columns


class ModelParamError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_table(path, vectors, complex_values):
    """Return the scale and a list of vectors from one wrdata file."""
    width = 2 if complex_values else 1
    try:
        data = read_columns(path, 1 + width * vectors)
    except WrdataError as error:
        raise ModelParamError(str(error)) from error
    if len(data) > 1 and np.any(np.diff(data[:, 0]) <= 0):
        raise ModelParamError(f"{path}: scale is not rising")

    scale = data[:, 0]
    if complex_values:
        values = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(vectors)]
    else:
        values = [data[:, 1 + k] for k in range(vectors)]
    return scale, values


def read_sweep(path, vectors, complex_values=True, points=2):
    scale, values = read_table(path, vectors, complex_values)
    if len(scale) < points:
        raise ModelParamError(f"{path}: {len(scale)} points, expected at least {points}")
    return scale, values


def at_frequency(freq, values, target):
    """Interpolate to one frequency, linear in log frequency."""
    if not freq[0] * (1 - 1e-9) <= target <= freq[-1] * (1 + 1e-9):
        raise ModelParamError(f"{target:g} Hz is outside the data")
    if len(freq) == 1:
        return values[0]
    position = math.log(target)
    logf = np.log(freq)
    if np.iscomplexobj(values):
        return complex(np.interp(position, logf, values.real), np.interp(position, logf, values.imag))
    return float(np.interp(position, logf, values))


# ----------------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------------
def resistance(current):
    """Resistance from the AC current of a 1 V drive at low frequency."""
    if current.real <= 0:
        raise ModelParamError(f"resistor current {current:g} has no positive real part")
    return 1.0 / current.real


def capacitance(current, freq):
    """Capacitance from the AC current of a 1 V drive."""
    if current.imag <= 0:
        raise ModelParamError(f"capacitor current {current:g} has no positive imaginary part")
    return current.imag / (2 * math.pi * freq)


# ----------------------------------------------------------------------------
# Amplifiers
# ----------------------------------------------------------------------------
def single_pole(freq, gain, low, high, inverting):
    """DC gain and gain-bandwidth of a single-pole fit through two frequencies.

    The gain is read at low, where it must still be flat, and at high, on the
    pole's slope. The phase at low must match the stated polarity.
    """
    gain_low = at_frequency(freq, gain, low)
    gain_high = at_frequency(freq, gain, high)
    phase = math.degrees(math.atan2(gain_low.imag, gain_low.real))
    expected = 180.0 if inverting else 0.0
    if abs((phase - expected + 180) % 360 - 180) > 30:
        raise ModelParamError(f"gain phase {phase:.1f} deg at {low:g} Hz, expected {expected:.0f}")

    a0 = abs(gain_low)
    ratio = a0 / abs(gain_high)
    if ratio <= 1.0:
        raise ModelParamError(f"gain does not fall from {low:g} to {high:g} Hz")
    pole = high / math.sqrt(ratio * ratio - 1.0)
    if pole < 3 * low:
        raise ModelParamError(f"pole at {pole:g} Hz is too close to {low:g} Hz for a flat reading")
    return a0, a0 * pole


def integrator(freq, admittance, low, high):
    """Rate (S/s) of an integrating transadmittance, and what is left at high.

    The rate is read at low as -Im(Y) omega. It must be positive, because the
    servo injects into the summing node against the output. At high the
    remainder after the integrator is returned as a conductance and a
    capacitance.
    """
    y_low = at_frequency(freq, admittance, low)
    rate = -y_low.imag * 2 * math.pi * low
    if rate <= 0:
        raise ModelParamError(f"servo admittance {y_low:g} at {low:g} Hz does not integrate against the output")
    omega = 2 * math.pi * high
    rest = at_frequency(freq, admittance, high) - rate / (1j * omega)
    return rate, rest.real, rest.imag / omega


# ----------------------------------------------------------------------------
# Multiplier
# ----------------------------------------------------------------------------
def fit_series(freq, y_series, low, high):
    """Fit (p0 + p1 s) / (1 + a s + b s^2) to the series admittance -Y12.

    The fit is linear in p0, p1, a and b, each point weighted by 1/|Y|.
    """
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 8:
        raise ModelParamError(f"fewer than 8 points from {low:g} to {high:g} Hz")
    s = 2j * math.pi * freq[inside]
    y = y_series[inside]
    weight = 1.0 / np.abs(y)
    basis = np.column_stack([np.ones_like(s), s, -s * y, -s * s * y]) * weight[:, None]
    target = y * weight
    matrix = np.vstack([basis.real, basis.imag])
    vector = np.concatenate([target.real, target.imag])
    scale = np.max(np.abs(matrix), axis=0)
    solution, *_ = np.linalg.lstsq(matrix / scale, vector, rcond=None)
    p0, p1, a, b = solution / scale
    if p1 <= 0:
        raise ModelParamError("series admittance is not capacitive")
    if a <= 0 or b <= 0:
        raise ModelParamError(f"node-A tank terms a {a:g} and b {b:g} are not positive")
    return p0, p1, a, b


def fit_tanh(difference, node, span=None):
    """Slope and linear range of node = offset + slope vlin tanh(difference / vlin).

    The linear range is searched on a log grid and refined, with offset and
    slope fitted by least squares at each trial. A transfer that does not
    compress leaves the search at its upper end and fails.
    """
    if span is not None:
        keep = np.abs(difference) <= span
        difference, node = difference[keep], node[keep]
    if len(difference) < 8 or np.ptp(difference) <= 0:
        raise ModelParamError("too few points for the tanh fit")

    def residual(vlin):
        basis = np.column_stack([np.ones_like(difference), vlin * np.tanh(difference / vlin)])
        solution, *_ = np.linalg.lstsq(basis, node, rcond=None)
        error = node - basis @ solution
        return float(error @ error), solution

    lowest, highest = 1e-3, 10.0
    grid = np.geomspace(lowest, highest, 241)
    errors = [residual(vlin)[0] for vlin in grid]
    best = int(np.argmin(errors))
    if best == len(grid) - 1:
        raise ModelParamError("node transfer does not compress")
    if best == 0:
        raise ModelParamError("node transfer is saturated over the whole sweep")

    left, right = grid[best - 1], grid[best + 1]
    for _ in range(60):
        third = (right - left) / 3
        if residual(left + third)[0] < residual(right - third)[0]:
            right = right - third
        else:
            left = left + third
    vlin = 0.5 * (left + right)
    error, (offset, slope) = residual(vlin)
    spread = float(np.ptp(node))
    if math.sqrt(error / len(node)) > 0.01 * spread:
        raise ModelParamError("node transfer does not follow a tanh")
    return slope, vlin, offset


def gyrator(freq, y_series, c1, gm2, gm3, slope, low, high):
    """Gyrator parameters that give the measured series admittance.

    Port behaviour fixes K = gm1 gm4 / (gm2 gm3), gb and the node-A tank.
    gm2 and gm3 only set the scale of nodes A and B inside the model, and
    gm1 / gm2 is the node-B slope of the large-signal transfer.
    """
    p0, p1, a, b = fit_series(freq, y_series, low, high)
    k = p1 / c1
    gb = p0 / k
    loop = gm2 * gm3
    ca = b * loop / c1
    ga = (a * loop - ca * gb) / c1
    if ga < 0:
        raise ModelParamError(f"node-A conductance {ga:g} is negative")
    if gb < 0:
        raise ModelParamError(f"node-B conductance {gb:g} is negative")
    gm1 = slope * gm2
    gm4 = k * gm3 / slope
    return {"c1": c1, "gm1": gm1, "gm2": gm2, "gm3": gm3, "gm4": gm4, "ca": ca, "ga": ga, "gb": gb}


# ----------------------------------------------------------------------------
# Channel response
# ----------------------------------------------------------------------------
def centre_frequency(freq, magnitude):
    """Centre and peak as the ac bench takes them.

    The peak is the largest value. The centre is the geometric mean of the
    first rising and the last falling crossing of the peak over root two,
    each interpolated linearly between the points around it.
    """
    if len(freq) < 3:
        raise ModelParamError("response has fewer than 3 points")
    peak_index = int(np.argmax(magnitude))
    peak = float(magnitude[peak_index])
    edge = peak / math.sqrt(2)

    rising = np.nonzero((magnitude[:-1] < edge) & (magnitude[1:] >= edge))[0]
    falling = np.nonzero((magnitude[:-1] >= edge) & (magnitude[1:] < edge))[0]
    if len(rising) == 0 or len(falling) == 0:
        raise ModelParamError("response does not cross peak / sqrt(2) on both sides")
    low = _crossing(freq, magnitude, rising[0], edge)
    high = _crossing(freq, magnitude, falling[-1], edge)
    if high <= low:
        raise ModelParamError("last falling crossing lies below the first rising one")
    return math.sqrt(low * high), peak, low, high


def _crossing(freq, magnitude, index, level):
    f0, f1 = freq[index], freq[index + 1]
    m0, m1 = magnitude[index], magnitude[index + 1]
    return float(f0 + (level - m0) * (f1 - f0) / (m1 - m0))


# ----------------------------------------------------------------------------
# Distortion
# ----------------------------------------------------------------------------
def total_harmonic_distortion(time, value, freq, periods, harmonics=9):
    """THD in dBc over the last whole periods of a uniformly sampled record.

    The window must hold a whole number of samples per period, so every
    harmonic falls on one FFT bin.
    """
    if len(time) < 2:
        raise ModelParamError("record has fewer than 2 points")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if np.max(np.abs(np.diff(time) - step)) > 1e-6 * step:
        raise ModelParamError("record is not on a uniform grid")
    per_period = 1.0 / (freq * step)
    if abs(per_period - round(per_period)) > 1e-6 * per_period:
        raise ModelParamError("period is not a whole number of samples")
    per_period = int(round(per_period))
    count = periods * per_period
    if count > len(value):
        raise ModelParamError(f"record holds fewer than {periods} periods")
    if (harmonics + 1) * 2 > per_period:
        raise ModelParamError("too few samples per period for the harmonics")

    window = value[-count:]
    spectrum = np.abs(np.fft.rfft(window - np.mean(window))) * 2 / count
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise ModelParamError("no fundamental in the record")
    overtones = spectrum[[periods * k for k in range(2, harmonics + 1)]]
    thd = math.sqrt(float(np.sum(overtones ** 2))) / fundamental
    if thd <= 0:
        raise ModelParamError("harmonics are exactly zero")
    return 20 * math.log10(thd), float(fundamental)
