"""Haulo model measurements"""

import math
import os
import re

import numpy as np

import tuning

BANDS = ("00", "01", "10", "11")
PARAMETER_NAME = re.compile(r"^[a-z][a-z0-9_]*(\[\d+\])*$")


class ModelError(Exception):
    pass


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict of columns by vector name. A name written twice in a row is a
    complex vector (real and imaginary part)."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: missing")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ModelError(f"{path}: no data rows")
    header = lines[0].split()

    # convert every row, naming the first bad one
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise ModelError(f"{path}:{number}: {len(words)} fields, expected {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ModelError(f"{path}:{number}: not numeric: {line.strip()[:80]!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")

    # pair the columns of complex vectors
    columns = {}
    k = 0
    while k < len(header):
        name = header[k].lower()
        if k + 1 < len(header) and header[k + 1].lower() == name:
            columns[name] = data[:, k] + 1j * data[:, k + 1]
            k += 2
        else:
            columns[name] = data[:, k]
            k += 1
    return columns


def column(columns, name, path=""):
    """Return one named column, failing if the file lacks it."""
    key = name.lower()
    if key not in columns:
        raise ModelError(f"{path}: no column {name}")
    return columns[key]


def harmonic(time, signal, frequency, order, stop, periods):
    """Return the complex amplitude of one harmonic over whole periods ending at stop."""
    start = stop - periods / frequency
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise ModelError(f"window {start:.4g} to {stop:.4g} s lies outside the trace "
                         f"({time[0]:.4g} to {time[-1]:.4g} s)")

    # sample the window on its own ends
    inside = (time > start) & (time < stop)
    window = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(window, time, signal)
    if window.size < 16 * periods * order:
        raise ModelError(f"only {window.size} samples for {periods} periods of harmonic {order}")

    # project on the harmonic
    omega = 2 * math.pi * frequency * order
    return 2.0 / (stop - start) * np.trapezoid(values * np.exp(-1j * omega * window), window)


def conductive_harmonic(time, voltage, current, frequency, order, stop, periods):
    """Return the amplitude of a current harmonic in phase with a memoryless conductance's.

    A conductance i(v) driven by V sin(wt) gives harmonics in sin(n wt); a nonlinear
    capacitance gives them in cos(n wt). The harmonic is referred to the voltage's phase
    and its conductive part returned."""
    v1 = harmonic(time, voltage, frequency, 1, stop, periods)
    if abs(v1) == 0:
        raise ModelError("no drive voltage at the fundamental")
    unit = v1 / abs(v1)
    return abs((harmonic(time, current, frequency, order, stop, periods) / unit ** order).real)


def admittance(time, voltage, current, frequency, stop, periods):
    """Return the fundamental admittance, current over voltage, over the window."""
    v1 = harmonic(time, voltage, frequency, 1, stop, periods)
    if abs(v1) == 0:
        raise ModelError("no drive voltage at the fundamental")
    return harmonic(time, current, frequency, 1, stop, periods) / v1


def susceptance_capacitance(y, frequency):
    """Return the capacitance of an admittance's imaginary part."""
    return y.imag / (2 * math.pi * frequency)


def inductor_fit(frequency, impedance):
    """Return the series inductance and resistance of an impedance read well below resonance."""
    if frequency <= 0:
        raise ModelError("inductor read at a frequency that is not positive")
    inductance = impedance.imag / (2 * math.pi * frequency)
    resistance = impedance.real
    if inductance <= 0 or resistance < 0:
        raise ModelError(f"inductor reads {inductance:.4g} H and {resistance:.4g} ohm")
    return inductance, resistance


def series_admittance(frequency, inductance, resistance):
    """Return the admittance of the inductor's series branch."""
    return 1.0 / (resistance + 2j * math.pi * frequency * inductance)


def resonance(frequency, admittance_values):
    """Return the frequency where the susceptance turns from inductive to capacitive."""
    susceptance = np.asarray(admittance_values).imag
    turns = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if turns.size != 1:
        raise ModelError(f"{turns.size} resonances in the sweep, expected one")
    k = turns[0]
    share = -susceptance[k] / (susceptance[k + 1] - susceptance[k])
    return frequency[k] + share * (frequency[k + 1] - frequency[k])


def loss_amplitude(amplitudes, conductances, loss):
    """Return the amplitude where a falling negative conductance meets a loss, interpolated."""
    net = np.asarray(conductances) + loss
    if net.size != len(amplitudes) or net.size < 2:
        raise ModelError("conductance table and amplitudes differ in length")
    if net[0] >= 0:
        raise ModelError(f"no gain: the smallest drive leaves {net[0]:.4g} S")
    turns = np.flatnonzero((net[:-1] < 0) & (net[1:] >= 0))
    if turns.size == 0:
        raise ModelError(f"the loss is met beyond the largest drive, {amplitudes[-1]} V")
    k = turns[0]
    share = -net[k] / (net[k + 1] - net[k])
    return amplitudes[k] + share * (amplitudes[k + 1] - amplitudes[k])


def trace_frequency(time, differential, start, stop, least=20):
    """Return the frequency from rising zero crossings inside a window, and their count."""
    crossings = tuning.rising_crossings(time, differential)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if crossings.size < least:
        raise ModelError(f"{crossings.size} rising crossings from {start:.4g} to {stop:.4g} s, "
                         f"at least {least} needed")
    return (crossings.size - 1) / (crossings[-1] - crossings[0]), crossings.size


def first_time_above(time, signal, level, after):
    """Return the first time after a moment that |signal| reaches a level, interpolated."""
    magnitude = np.abs(signal)
    above = np.flatnonzero((time > after) & (magnitude >= level))
    if above.size == 0:
        raise ModelError(f"the signal never reaches {level} after {after:.4g} s")
    k = above[0]
    if k == 0 or time[k - 1] <= after:
        return time[k]
    share = (level - magnitude[k - 1]) / (magnitude[k] - magnitude[k - 1])
    return time[k - 1] + share * (time[k] - time[k - 1])


def band_errors(model, transistors):
    """Return each band's error in percent and the worst band, by magnitude."""
    missing = [code for code in BANDS if code not in model or code not in transistors]
    if missing:
        raise ModelError(f"no frequency for band(s) {', '.join(missing)}")
    errors = {}
    for code in BANDS:
        if not transistors[code] > 0 or not model[code] > 0:
            raise ModelError(f"band {code}: frequency not positive")
        errors[code] = 100.0 * (model[code] - transistors[code]) / transistors[code]
    worst = max(BANDS, key=lambda code: abs(errors[code]))
    return errors, worst


def write_parameters(path, parameters, comments=()):
    """Write name value lines, after comment lines."""
    with open(path, "w") as handle:
        for line in comments:
            handle.write(f"# {line}\n")
        for name, value in parameters:
            if not PARAMETER_NAME.match(name):
                raise ModelError(f"parameter name {name!r} is not a plain word with indices")
            if not math.isfinite(value):
                raise ModelError(f"parameter {name} is not finite")
            handle.write(f"{name} {value:.9g}\n")


def read_parameters(path):
    """Read name value lines; comment lines begin with #."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 2 or not PARAMETER_NAME.match(words[0]):
                raise ModelError(f"{path}:{number}: expected a name and a number: {line.strip()[:80]!r}")
            try:
                value = float(words[1])
            except ValueError:
                raise ModelError(f"{path}:{number}: {words[1]!r} is not a number") from None
            if not math.isfinite(value):
                raise ModelError(f"{path}:{number}: {words[0]} is not finite")
            if words[0] in values:
                raise ModelError(f"{path}:{number}: {words[0]} given twice")
            values[words[0]] = value
    return values


def slopes(points):
    """Return (centre, slope) pairs between neighbouring points of a {x: y} mapping.

    KVCO and pushing are both read this way, as the difference quotient of frequency
    between neighbouring vtune or supply points."""
    xs = sorted(points)
    if len(xs) < 2:
        raise ModelError(f"{len(xs)} point(s), at least two needed for a slope")
    pairs = []
    for low, high in zip(xs, xs[1:]):
        if high - low < 1e-6:
            raise ModelError(f"points {low} and {high} coincide")
        pairs.append((0.5 * (low + high), (points[high] - points[low]) / (high - low)))
    return pairs


def slope_errors(model, transistors):
    """Return each slope's error in percent of the transistors' and the worst, by magnitude.

    model and transistors map a band to its (centre, slope) pairs; the worst is a
    (band, centre) key."""
    errors = {}
    for band in sorted(transistors):
        if band not in model:
            raise ModelError(f"band {band}: no model slopes")
        theirs = dict(transistors[band])
        ours = dict(model[band])
        if sorted(theirs) != sorted(ours):
            raise ModelError(f"band {band}: model and transistor slopes sit at different points")
        for centre, slope in theirs.items():
            if abs(slope) < 1e-9:
                raise ModelError(f"band {band}: transistor slope at {centre:.3f} is zero")
            errors[(band, centre)] = 100.0 * (ours[centre] - slope) / slope
    if not errors:
        raise ModelError("no slopes to compare")
    worst = max(sorted(errors), key=lambda key: abs(errors[key]))
    return errors, worst


def step_frequencies(time, differential, stops, read_time, least=10):
    """Return the frequency and its drift over the last read_time before each stop.

    The drift is the second half's frequency over the first half's, less one."""
    crossings = tuning.rising_crossings(time, differential)
    results = []
    for stop in stops:
        start = stop - read_time
        if start < time[0] or stop > time[-1] + 1e-15:
            raise ModelError(f"read window {start:.4g} to {stop:.4g} s lies outside the trace")
        middle = 0.5 * (start + stop)
        halves = []
        for low, high in ((start, middle), (middle, stop)):
            inside = crossings[(crossings >= low) & (crossings <= high)]
            if inside.size < least:
                raise ModelError(f"{inside.size} rising crossings from {low:.4g} to {high:.4g} s, "
                                 f"at least {least} needed")
            halves.append((inside.size - 1) / (inside[-1] - inside[0]))
        inside = crossings[(crossings >= start) & (crossings <= stop)]
        results.append(((inside.size - 1) / (inside[-1] - inside[0]), halves[1] / halves[0] - 1))
    return results
