"""Tuning bench cases"""

import os

import numpy as np

STEP = 8e-12
HOLD = 100e-9
RAMP = 1e-6
SETTLE = 250e-9
LAG = 50e-9
AMPLITUDE = 1.0


def vtune_pin(time, low, high, ramp):
    """Return the vtune pin voltage: the bench's source ramp through 10 kohm and 5 pF."""
    source = np.clip(low + (high - low) * (time - HOLD) / ramp, low, high)
    decay = np.exp(-STEP / LAG)
    pin = np.empty_like(source)
    pin[0] = source[0]
    for i in range(1, time.size):
        pin[i] = source[i] + (pin[i - 1] - source[i]) * decay
    return pin


def write_band(path, vdd, frequency_of, noise=0.0, seed=1, ramp=RAMP, amplitude=AMPLITUDE, top=None, ripple=0.0):
    """Write one band's trace in the layout of ngspice wrdata with vector names."""
    time = np.arange(0.0, HOLD + ramp + SETTLE, STEP)
    pin = vtune_pin(time, 0.2, vdd - 0.2 if top is None else top, ramp)

    # integrate the phase of the wanted frequency
    frequency = frequency_of(pin)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * STEP)))

    # grow the swing after en rises at 1 ns
    envelope = amplitude * np.clip(1 - np.exp(-(time - 1e-9) / 5e-9), 0, None)
    differential = envelope * np.sin(phase)
    if noise:
        differential += np.random.default_rng(seed).normal(0.0, noise, time.size)

    # add the tank's second harmonic on the pin, locked to its phase
    pin = pin + ripple * np.cos(2 * phase)

    # write the columns
    data = np.column_stack((time, vdd + differential / 2, vdd - differential / 2, pin))
    header = "".join(f" {name:<15}" for name in ("time", "v(tp)", "v(tn)", "v(vtune)"))
    np.savetxt(path, data, fmt=" %.8e", delimiter=" ", header=header, comments="")


def linear(low_ghz, slope_mhz_v):
    """Return f(vtune) in Hz for a band starting at low_ghz at 0.2 V."""
    return lambda v: low_ghz * 1e9 + slope_mhz_v * 1e6 * (v - 0.2)


def write_set(folder, vdd, bands, noise=None, **options):
    """Write tune_00.txt to tune_11.txt from a dict of code to f(vtune)."""
    noise = noise or {}
    os.makedirs(folder, exist_ok=True)
    for index, (code, frequency_of) in enumerate(bands.items()):
        write_band(os.path.join(folder, f"tune_{code}.txt"), vdd, frequency_of,
                   noise=noise.get(code, 0.0), seed=index + 1, **options)
    return folder
