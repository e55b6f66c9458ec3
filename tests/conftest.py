"""Synthetic tuning traces."""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "tuning.py")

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


def write_band(path, vdd, frequency_of, noise=0.0, seed=1, ramp=RAMP, amplitude=AMPLITUDE, top=None):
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


def run_tuning(*arguments, env=None):
    """Run the script and return its exit code, figures, stdout and stderr."""
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    environment.pop("SIGNOFF_VDD", None)
    environment.update(env or {})
    environment.setdefault("OMP_NUM_THREADS", "1")
    environment.setdefault("OPENBLAS_NUM_THREADS", "1")
    result = subprocess.run([sys.executable, SCRIPT, *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        if "=" in line:
            name, value = line.split("=", 1)
            figures[name.strip()] = float(value)
    return result.returncode, figures, result.stdout, result.stderr


@pytest.fixture(scope="session")
def traces(tmp_path_factory):
    """Return a writer of trace sets under a session folder."""
    base = tmp_path_factory.mktemp("tuning")
    return lambda name, *arguments, **options: write_set(str(base / name), *arguments, **options)
