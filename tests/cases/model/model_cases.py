"""Model bench cases"""

import math

import numpy as np

BANDS = ("00", "01", "10", "11")

# a tank with every table flat, so its answers have closed forms
INDUCTANCE = 4e-9
RESISTANCE = 6.0
CAPACITANCE = 1.0e-12
AMPLITUDES = (0.04, 0.5, 1.0, 1.5, 2.0, 2.5)
FREQUENCIES = (2.0e9, 3.5e9)
VTUNES = (0.2, 0.9, 1.6)
SMALL_SIGNAL_S = 8e-3
SLOPE_S_V = 5e-3
BIAS_DELAY_NS = 30.0
TAIL_CURRENT_A = 3e-3
TAIL_KNEE_V = 0.8
SUPPLY_V = 1.8
TAP_FRACTIONS = (0.53, 0.76, 0.99)
SEGMENT_SUPPLIES = (1.62, 1.8, 1.98)
SEGMENT_AMPLITUDES = (0.5, 2.5)
TUNING_VTUNES = (0.2, 1.6)


def sine_drive(frequency, amplitude, conductance, capacitance, step=2e-12, periods=30):
    """Return time, voltage and the current of a conductance and capacitance across it."""
    time = np.arange(0.0, periods / frequency, step)
    omega = 2 * math.pi * frequency
    voltage = amplitude * np.sin(omega * time)
    current = conductance * voltage + capacitance * amplitude * omega * np.cos(omega * time)
    return time, voltage, current


def write_wrdata(path, columns):
    """Write columns in the layout of ngspice wrdata with vector names; complex ones twice."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    header = "".join(f" {name:<15}" for name in names)
    np.savetxt(path, np.column_stack(data), fmt=" %.10e", delimiter=" ", header=header, comments="")


def flat_parameters(harmonic3_slope=0.0, varactor_slope=0.0, cap_shift=0.0, capacitance=CAPACITANCE,
                    segment_slopes=(0.0, 0.0, 0.0), tuning_shifts=(0.0, 0.0, 0.0, 0.0), supply_shifts=((0.0,) * 3, (0.0,) * 3)):
    """Return (name, value) pairs of a tank whose capacitance does not move with the swing.

    The core's conductance is -SMALL_SIGNAL_S + SLOPE_S_V * a, its third-harmonic current
    harmonic3_slope * a, the varactor falls by varactor_slope F per V of vtune, and the
    core's capacitance shifts by +cap_shift at the lowest frequency and -cap_shift at the highest.
    Segment k grows by segment_slopes[k] F per V of its own tap above the tap at SUPPLY_V;
    the core in place shifts by tuning_shifts[n] with n units on, at every vtune, and by
    supply_shifts[0] with no unit and supply_shifts[1] with three at SEGMENT_SUPPLIES."""
    pairs = [("supply_v", SUPPLY_V), ("temperature_c", 27.0), ("inductance_h", INDUCTANCE),
             ("series_resistance_ohm", RESISTANCE), ("fixed_cap_f", 0.5 * capacitance),
             ("tail_current_a", TAIL_CURRENT_A), ("tail_knee_v", TAIL_KNEE_V),
             ("tail_resistance_ohm", (SUPPLY_V - TAIL_KNEE_V) / TAIL_CURRENT_A),
             ("bias_delay_ns", BIAS_DELAY_NS), ("amplitude_points", len(AMPLITUDES)),
             ("frequency_points", len(FREQUENCIES)), ("vtune_points", len(VTUNES))]
    for j, frequency in enumerate(FREQUENCIES):
        pairs += [(f"frequency_hz[{j}]", frequency), (f"core_cap_shift_f[{j}]", cap_shift * (1 - 2 * j)),
                  (f"core_conductance_shift_s[{j}]", 0.0)]
    middle = SUPPLY_V / 2
    for k, amplitude in enumerate(AMPLITUDES):
        pairs += [(f"amplitude_v[{k}]", amplitude),
                  (f"core_conductance_s[{k}]", -SMALL_SIGNAL_S + SLOPE_S_V * amplitude),
                  (f"parasitic_cap_f[{k}]", 0.1 * capacitance),
                  (f"harmonic3_a[{k}]", harmonic3_slope * amplitude),
                  (f"harmonic5_a[{k}]", 0.0),
                  (f"unit_on_cap_f[{k}]", 0.1 * capacitance),
                  (f"unit_off_cap_f[{k}]", 0.0),
                  (f"unit_on_conductance_s[{k}]", 0.0),
                  (f"unit_off_conductance_s[{k}]", 0.0),
                  (f"buffer_gain[{k}]", 0.8),
                  (f"buffer_drop_v[{k}]", 0.7)]
    for i, vtune in enumerate(VTUNES):
        pairs.append((f"vtune_v[{i}]", vtune))
        for k in range(len(AMPLITUDES)):
            pairs.append((f"varactor_cap_f[{i}][{k}]", 0.1 * capacitance - varactor_slope * (vtune - middle)))

    # segments against their own taps
    pairs += [("segment_supply_points", len(SEGMENT_SUPPLIES)), ("segment_vtune_points", len(VTUNES)),
              ("segment_amplitude_points", len(SEGMENT_AMPLITUDES))]
    pairs += [(f"segment_vtune_v[{i}]", vtune) for i, vtune in enumerate(VTUNES)]
    pairs += [(f"segment_amplitude_v[{m}]", amplitude) for m, amplitude in enumerate(SEGMENT_AMPLITUDES)]
    for k, fraction in enumerate(TAP_FRACTIONS):
        pairs.append((f"tap_fraction[{k}]", fraction))
        for j, supply in enumerate(SEGMENT_SUPPLIES):
            bias = fraction * supply
            pairs.append((f"segment_bias_v[{k}][{j}]", bias))
            for i in range(len(VTUNES)):
                for m in range(len(SEGMENT_AMPLITUDES)):
                    pairs.append((f"segment_change_f[{k}][{j}][{i}][{m}]",
                                  segment_slopes[k] * (bias - fraction * SUPPLY_V)))

    # core in place along the tuning range and at other supplies
    pairs.append(("tuning_points", len(TUNING_VTUNES)))
    for i, vtune in enumerate(TUNING_VTUNES):
        pairs.append((f"tuning_vtune_v[{i}]", vtune))
        for c in range(4):
            pairs += [(f"tuning_cap_shift_f[{c}][{i}]", tuning_shifts[c]),
                      (f"tuning_conductance_shift_s[{c}][{i}]", 0.0)]
    pairs.append(("supply_points", len(SEGMENT_SUPPLIES)))
    for j, supply in enumerate(SEGMENT_SUPPLIES):
        pairs.append((f"supply_grid_v[{j}]", supply))
        for c in range(2):
            pairs += [(f"supply_cap_shift_f[{c}][{j}]", supply_shifts[c][j]),
                      (f"supply_conductance_shift_s[{c}][{j}]", 0.0)]
    return pairs


def band_capacitance(code, capacitance=CAPACITANCE):
    """Return the flat tank's capacitance in a band at mid vtune: 0.7 C plus 0.1 C a unit."""
    units = int(code[1]) + 2 * int(code[0])
    return 0.7 * capacitance + 0.1 * capacitance * units


def shifted_frequency(code, cap_shift):
    """Return the flat tank's frequency with the core's shift interpolated at that frequency."""
    frequency = lossy_frequency(band_capacitance(code))
    low, high = FREQUENCIES
    for _ in range(100):
        share = min(max((frequency - low) / (high - low), 0.0), 1.0)
        frequency = lossy_frequency(band_capacitance(code) + cap_shift * (1 - 2 * share))
    return frequency


def lossy_frequency(capacitance):
    """Return the resonance of the flat tank with its series loss."""
    square = (1 - RESISTANCE ** 2 * capacitance / INDUCTANCE) / (INDUCTANCE * capacitance)
    return math.sqrt(square) / (2 * math.pi)


def steady_amplitude(frequency, scale=1.0):
    """Return the swing where the linear core conductance meets the inductor's loss."""
    omega = 2 * math.pi * frequency
    loss = RESISTANCE / (RESISTANCE ** 2 + (omega * INDUCTANCE) ** 2)
    return scale * (SMALL_SIGNAL_S - loss) / SLOPE_S_V


def write_parameter_file(path, pairs, comment="synthetic test tank"):
    with open(path, "w") as handle:
        handle.write(f"# {comment}\n")
        for name, value in pairs:
            handle.write(f"{name} {value!r}\n")
