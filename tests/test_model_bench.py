"""Model bench and model tests"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "model"))
import model_bench  # noqa: E402
import model_cases  # noqa: E402
import model_fit  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
MODEL = [str(ROOT / source) for source in model_bench.MODEL_SOURCES]


# quadrature capacitance

@pytest.mark.parametrize("capacitance, conductance", [(1.0e-12, -2e-3), (0.5e-12, 3e-3)])
def test_admittance_of_known_sine(capacitance, conductance):
    print(f"projecting a drive of {capacitance * 1e15:.0f} fF and {conductance * 1e3:.0f} mS")
    frequency = 2.5e9
    time, voltage, current = model_cases.sine_drive(frequency, 1.2, conductance, capacitance)
    y = model_fit.admittance(time, voltage, current, frequency, time[-1], 20)
    assert model_fit.susceptance_capacitance(y, frequency) == pytest.approx(capacitance, rel=1e-4)
    assert y.real == pytest.approx(conductance, rel=1e-4)


def test_admittance_ignores_the_drive_phase():
    print("shifting the drive by a quarter period")
    frequency = 2.5e9
    time, voltage, current = model_cases.sine_drive(frequency, 1.0, 1e-3, 1e-12)
    shift = 0.25 / frequency
    y = model_fit.admittance(time, np.interp(time + shift, time, voltage), np.interp(time + shift, time, current),
                             frequency, time[-1] - shift, 20)
    assert model_fit.susceptance_capacitance(y, frequency) == pytest.approx(1e-12, rel=1e-4)


def test_third_harmonic_of_known_sum():
    print("reading the third harmonic of a two-tone signal")
    frequency = 2.0e9
    time = np.arange(0.0, 20 / frequency, 1e-12)
    signal = 1.0 * np.sin(2 * math.pi * frequency * time) + 0.2 * np.cos(6 * math.pi * frequency * time)
    assert abs(model_fit.harmonic(time, signal, frequency, 3, time[-1], 15)) == pytest.approx(0.2, rel=1e-4)
    assert abs(model_fit.harmonic(time, signal, frequency, 1, time[-1], 15)) == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("phase", [0.0, 1.0])
def test_conductive_harmonic_leaves_capacitive_part_out(phase):
    print(f"splitting a cubic conductance from a cubic charge, drive phase {phase} rad")
    frequency, amplitude, g3, c3 = 2.0e9, 1.2, 2e-3, 3e-13
    time = np.arange(0.0, 20 / frequency, 1e-12)
    voltage = amplitude * np.sin(2 * math.pi * frequency * time + phase)
    current = g3 * voltage ** 3 + c3 * np.gradient(voltage ** 3, time)
    found = model_fit.conductive_harmonic(time, voltage, current, frequency, 3, time[-1], 15)
    assert found == pytest.approx(g3 * amplitude ** 3 / 4, rel=1e-3)
    total = abs(model_fit.harmonic(time, current, frequency, 3, time[-1], 15))
    assert total > 2 * found


def test_window_outside_trace_fails():
    print("asking for more periods than the trace holds")
    time, voltage, current = model_cases.sine_drive(2.5e9, 1.0, 0.0, 1e-12, periods=10)
    with pytest.raises(model_fit.ModelError, match="outside the trace"):
        model_fit.admittance(time, voltage, current, 2.5e9, time[-1], 20)


# inductor and resonance

def test_inductor_fit_reads_series_parts():
    print("fitting a 4 nH, 6.4 ohm branch")
    frequency = 100e6
    inductance, resistance = model_fit.inductor_fit(frequency, 6.4 + 2j * math.pi * frequency * 4e-9)
    assert inductance == pytest.approx(4e-9, rel=1e-9)
    assert resistance == pytest.approx(6.4, rel=1e-9)
    with pytest.raises(model_fit.ModelError):
        model_fit.inductor_fit(frequency, 6.4 - 2j * math.pi * frequency * 4e-9)


def test_resonance_of_known_tank():
    print("finding the resonance of 4 nH and 1 pF")
    frequency = np.linspace(2.0e9, 3.0e9, 201)
    omega = 2 * math.pi * frequency
    y = 1 / (1j * omega * 4e-9) + 1j * omega * 1e-12
    assert model_fit.resonance(frequency, y) == pytest.approx(1 / (2 * math.pi * math.sqrt(4e-21)), rel=1e-4)
    with pytest.raises(model_fit.ModelError, match="0 resonances"):
        model_fit.resonance(frequency, 1j * omega * 1e-12)


# swing where the core meets the loss

@pytest.mark.parametrize("loss", [2.5e-3, 3.3e-3])
def test_loss_amplitude_of_linear_core(loss):
    print(f"meeting a loss of {loss * 1e3} mS")
    amplitudes = [0.04, 0.5, 1.0, 1.5, 2.0]
    conductances = [-6e-3 + 2e-3 * amplitude for amplitude in amplitudes]
    assert model_fit.loss_amplitude(amplitudes, conductances, loss) == pytest.approx((6e-3 - loss) / 2e-3, rel=1e-9)


def test_loss_amplitude_without_crossing_fails():
    print("asking for a swing the table cannot give")
    with pytest.raises(model_fit.ModelError, match="no gain"):
        model_fit.loss_amplitude([0.1, 1.0], [-1e-3, -0.5e-3], 2e-3)
    with pytest.raises(model_fit.ModelError, match="beyond"):
        model_fit.loss_amplitude([0.1, 1.0], [-5e-3, -4e-3], 1e-3)


# frequency from a trace

@pytest.mark.parametrize("frequency", [2.3e9, 2.6e9])
def test_trace_frequency_of_known_sine(frequency):
    print(f"counting crossings of a {frequency / 1e9} GHz sine with noise")
    time = np.arange(0.0, 120e-9, 10e-12)
    envelope = np.clip((time - 5e-9) / 20e-9, 0, 1)
    signal = envelope * np.sin(2 * math.pi * frequency * time)
    signal += np.random.default_rng(3).normal(0.0, 1e-3, time.size)
    measured, count = model_fit.trace_frequency(time, signal, 50e-9, 120e-9)
    assert measured == pytest.approx(frequency, rel=2e-5)
    assert count == pytest.approx(70e-9 * frequency, abs=2)


def test_dead_trace_fails():
    print("counting crossings of noise alone")
    time = np.arange(0.0, 100e-9, 10e-12)
    noise = np.random.default_rng(4).normal(0.0, 1e-3, time.size)
    with pytest.raises(model_fit.ModelError, match="rising crossings"):
        model_fit.trace_frequency(time, noise, 50e-9, 100e-9)


def test_first_time_above_interpolates():
    print("finding when a ramp's magnitude reaches 0.4")
    time = np.linspace(0.0, 10e-9, 11)
    ramp = -0.1 * time / 1e-9
    assert model_fit.first_time_above(time, ramp, 0.4, 0.0) == pytest.approx(4e-9)
    with pytest.raises(model_fit.ModelError):
        model_fit.first_time_above(time, ramp, 2.0, 0.0)


# worst band

@pytest.mark.parametrize("order", ["rising", "falling"])
def test_worst_band_by_magnitude(order):
    print(f"picking the worst band with the errors {order}")
    transistor = {code: 2.4e9 for code in model_fit.BANDS}
    errors = [0.1, -0.2, 0.3, -0.6]
    if order == "falling":
        errors.reverse()
    model = {code: 2.4e9 * (1 + error / 100) for code, error in zip(model_fit.BANDS, errors)}
    found, worst = model_fit.band_errors(model, transistor)
    assert worst == ("11" if order == "rising" else "00")
    assert found[worst] == pytest.approx(-0.6, rel=1e-9)
    assert found["01"] == pytest.approx(errors[1], rel=1e-9)


def test_missing_band_fails():
    print("leaving band 10 out")
    model = {code: 2.4e9 for code in ("00", "01", "11")}
    with pytest.raises(model_fit.ModelError, match="band"):
        model_fit.band_errors(model, {code: 2.4e9 for code in model_fit.BANDS})


# files

def test_wrdata_pairs_complex_columns(tmp_path):
    print("reading a complex column")
    path = tmp_path / "ac.txt"
    model_cases.write_wrdata(path, {"frequency": np.array([1e9, 2e9]), "i(v1)": np.array([1 + 2j, 3 - 4j])})
    columns = model_fit.read_wrdata(path)
    assert columns["i(v1)"][1] == pytest.approx(3 - 4j)
    assert columns["frequency"][0] == pytest.approx(1e9)


@pytest.mark.parametrize("garble, words", [("short", "fields"), ("text", "not numeric"), ("empty", "no data")])
def test_garbled_wrdata_fails(tmp_path, garble, words):
    print(f"reading a wrdata file with a {garble} line")
    path = tmp_path / "trace.txt"
    model_cases.write_wrdata(path, {"time": np.arange(4.0), "v(tp)": np.ones(4)})
    lines = path.read_text().splitlines()
    if garble == "short":
        lines[2] = lines[2].split()[0]
    elif garble == "text":
        lines[2] = lines[2].replace(lines[2].split()[1], "nonsense")
    else:
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model_fit.ModelError, match=words):
        model_fit.read_wrdata(path)
    with pytest.raises(model_fit.ModelError, match="missing"):
        model_fit.read_wrdata(tmp_path / "absent.txt")


def test_parameter_file_round_trip(tmp_path):
    print("writing and reading the parameter file")
    path = tmp_path / "params.txt"
    pairs = model_cases.flat_parameters()
    model_fit.write_parameters(path, pairs, ["synthetic"])
    values = model_fit.read_parameters(path)
    assert len(values) == len(pairs)
    assert values["varactor_cap_f[2][5]"] == pytest.approx(dict(pairs)["varactor_cap_f[2][5]"], rel=1e-8)


@pytest.mark.parametrize("line, words", [("inductance_h four\n", "not a number"),
                                         ("inductance_h 4e-9 nH\n", "expected a name"),
                                         ("supply_v 1.8\n", "given twice")])
def test_garbled_parameter_file_fails(tmp_path, line, words):
    print(f"reading a parameter file with the line {line.strip()!r}")
    path = tmp_path / "params.txt"
    model_cases.write_parameter_file(path, model_cases.flat_parameters())
    with open(path, "a") as handle:
        handle.write(line)
    with pytest.raises(model_fit.ModelError, match=words):
        model_fit.read_parameters(path)


def test_figures_must_be_numbers():
    print("reading the model's printed figures")
    assert model_bench.read_figures("f_model_ghz = 2.5\nband = 00\n")["f_model_ghz"] == 2.5
    with pytest.raises(model_fit.ModelError):
        model_bench.read_figures("f_model_ghz = fast\n")


# ngspice runs

def test_ngspice_error_fails(tmp_path):
    print("running a deck with an unknown node function")
    model_bench.write_spiceinit(tmp_path)
    with pytest.raises(model_fit.ModelError, match="bad.sp"):
        model_bench.run_ngspice(str(tmp_path), "bad", "* bad deck\nv1 a 0 1\nr1 a 0 1k\n.control\n"
                                "op\nlet x = nosuchfunction(v(a))\n.endc\n.end\n")


def test_failed_measure_fails(tmp_path):
    print("running a deck whose measure finds nothing")
    model_bench.write_spiceinit(tmp_path)
    with pytest.raises(model_fit.ModelError, match="meas.sp"):
        model_bench.run_ngspice(str(tmp_path), "meas", "* measure deck\nv1 a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n"
                                ".control\ntran 10p 1n\nmeas tran t1 when v(a)=5 rise=1\n.endc\n.end\n")


def test_clean_deck_passes(tmp_path):
    print("running a clean deck")
    model_bench.write_spiceinit(tmp_path)
    model_bench.run_ngspice(str(tmp_path), "clean", "* clean deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")


def test_missing_environment_fails(monkeypatch):
    print("running the bench outside signoff")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(model_fit.ModelError, match="not set"):
        model_bench.environment()


def test_vtune_grid_holds_the_middle_and_ends():
    print("laying the C-V points at 1.62 V")
    grid = model_bench.vtune_grid(1.62)
    assert grid[0] == pytest.approx(0.2) and grid[-1] == pytest.approx(1.42)
    assert any(abs(point - 0.81) < 1e-9 for point in grid)
    assert all(b > a for a, b in zip(grid, grid[1:]))


# the model in Icarus

@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    binary = folder / "haulo_vco_tb.vvp"
    print("compiling the model and its testbench")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary)] + MODEL,
                            capture_output=True, text=True)
    assert result.returncode == 0 and not result.stderr.strip(), result.stderr
    return binary


def run_model(binary, parameter_path, band="00", vdd=model_cases.SUPPLY_V, vtune=None):
    arguments = ["vvp", "-n", str(binary), f"+haulo_params={parameter_path}", f"+band={band}", f"+vdd={vdd}",
                 f"+vtune={vdd / 2 if vtune is None else vtune}", "+window_start_ns=100", "+stop_ns=200"]
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=120)
    figures = {}
    if result.returncode == 0:
        figures = model_bench.read_figures(result.stdout)
    return result, figures


@pytest.mark.parametrize("band", model_cases.BANDS)
def test_model_frequency_and_swing(tmp_path, model_binary, band):
    print(f"running the flat tank in band {band}")
    path = tmp_path / "params.txt"
    model_cases.write_parameter_file(path, model_cases.flat_parameters())
    result, figures = run_model(model_binary, path, band)
    assert result.returncode == 0, result.stdout + result.stderr
    expected = model_cases.lossy_frequency(model_cases.band_capacitance(band))
    assert figures["f_model_ghz"] * 1e9 == pytest.approx(expected, rel=1e-5)
    assert figures["swing_vppd"] == pytest.approx(2 * model_cases.steady_amplitude(expected), rel=1e-4)
    assert figures["out_vppd"] == pytest.approx(0.8 * figures["swing_vppd"], rel=1e-6)


@pytest.mark.parametrize("band", ["00", "11"])
def test_model_reads_core_shift_at_its_frequency(tmp_path, model_binary, band):
    print(f"shifting the core by 50 fF across the frequency table in band {band}")
    path = tmp_path / "params.txt"
    model_cases.write_parameter_file(path, model_cases.flat_parameters(cap_shift=50e-15))
    result, figures = run_model(model_binary, path, band)
    assert result.returncode == 0, result.stdout + result.stderr
    expected = model_cases.shifted_frequency(band, 50e-15)
    assert figures["f_model_ghz"] * 1e9 == pytest.approx(expected, rel=1e-5)
    assert abs(expected / model_cases.lossy_frequency(model_cases.band_capacitance(band)) - 1) > 2e-3


def test_model_harmonic_shift(tmp_path, model_binary):
    print("adding a third-harmonic current of 2 mA per V of swing")
    path = tmp_path / "params.txt"
    slope = 2e-3
    model_cases.write_parameter_file(path, model_cases.flat_parameters(harmonic3_slope=slope))
    result, figures = run_model(model_binary, path, "00")
    assert result.returncode == 0, result.stdout + result.stderr
    capacitance = model_cases.band_capacitance("00")
    lossy = model_cases.lossy_frequency(capacitance)
    h3 = slope / (2 * math.pi * lossy * capacitance * (3 - 1 / 3))
    assert figures["f_model_ghz"] * 1e9 == pytest.approx(lossy * (1 - 4 * h3 ** 2), rel=1e-5)
    assert figures["f_model_ghz"] * 1e9 < lossy * (1 - 1e-3)


def test_model_follows_supply(tmp_path, model_binary):
    print("lowering the supply by 10 % with a sloped varactor")
    path = tmp_path / "params.txt"
    model_cases.write_parameter_file(path, model_cases.flat_parameters(varactor_slope=50e-15))
    vdd = 0.9 * model_cases.SUPPLY_V

    # vtune at mid supply sees the taps' own midpoint, so the frequency stays
    result, figures = run_model(model_binary, path, "00", vdd=vdd)
    assert result.returncode == 0, result.stdout + result.stderr
    expected = model_cases.lossy_frequency(model_cases.band_capacitance("00"))
    assert figures["f_model_ghz"] * 1e9 == pytest.approx(expected, rel=1e-5)

    # the tail current, and with it the swing, falls with the supply
    scale = (vdd - model_cases.TAIL_KNEE_V) / (model_cases.SUPPLY_V - model_cases.TAIL_KNEE_V)
    assert figures["swing_vppd"] == pytest.approx(2 * model_cases.steady_amplitude(expected, scale), rel=1e-4)

    # a higher vtune lowers the capacitance and raises the frequency
    result, figures = run_model(model_binary, path, "00", vdd=vdd, vtune=vdd / 2 + 0.2)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["f_model_ghz"] * 1e9 > expected * 1.005


def test_model_startup_delay(tmp_path, model_binary):
    print("timing the start-up from the en edge")
    path = tmp_path / "params.txt"
    model_cases.write_parameter_file(path, model_cases.flat_parameters())
    result, figures = run_model(model_binary, path, "00")
    assert result.returncode == 0, result.stdout + result.stderr

    # grow from kT/C at the small-signal rate to 0.4 V
    capacitance = model_cases.band_capacitance("00")
    frequency = figures["f_model_ghz"] * 1e9
    amplitude = model_cases.steady_amplitude(frequency)
    omega = 2 * math.pi * frequency
    loss = model_cases.RESISTANCE / (model_cases.RESISTANCE ** 2 + (omega * model_cases.INDUCTANCE) ** 2)
    small_signal = -model_cases.SMALL_SIGNAL_S + model_cases.SLOPE_S_V * model_cases.AMPLITUDES[0] + loss
    rate = -small_signal / (2 * capacitance)
    seed = math.sqrt(2 * 1.380649e-23 * 300.15 / capacitance)
    growth = math.log(((amplitude / seed) ** 2 - 1) / ((amplitude / 0.4) ** 2 - 1)) / (2 * rate)
    expected = model_cases.BIAS_DELAY_NS + growth * 1e9
    assert figures["startup_ns"] == pytest.approx(expected, abs=0.25)


def test_model_enable_and_unknown_band(tmp_path):
    print("holding en low, running, dropping en and setting an unknown band bit")
    path = tmp_path / "params.txt"
    model_cases.write_parameter_file(path, model_cases.flat_parameters())
    binary = tmp_path / "idle.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), MODEL[0],
                             str(CASES / "haulo_vco_idle_tb.sv")], capture_output=True, text=True)
    assert result.returncode == 0 and not result.stderr.strip(), result.stderr
    result = subprocess.run(["vvp", "-n", str(binary), f"+haulo_params={path}",
                             f"+bias_delay_ns={model_cases.BIAS_DELAY_NS}"], capture_output=True, text=True, timeout=120)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "idle_checks = 5" in result.stdout


@pytest.mark.parametrize("fault, words", [("missing key", "no parameter series_resistance_ohm"),
                                          ("garbled line", "expected a name and a number"),
                                          ("missing file", "cannot open"),
                                          ("no plusarg", "no \\+haulo_params")])
def test_model_stops_on_bad_parameters(tmp_path, model_binary, fault, words):
    print(f"running the model with a {fault}")
    path = tmp_path / "params.txt"
    pairs = model_cases.flat_parameters()
    if fault == "missing key":
        pairs = [pair for pair in pairs if pair[0] != "series_resistance_ohm"]
    model_cases.write_parameter_file(path, pairs)
    if fault == "garbled line":
        with open(path, "a") as handle:
            handle.write("fixed_cap_f 1e-12 extra\n")
    if fault == "missing file":
        path = tmp_path / "absent.txt"
    arguments = ["vvp", "-n", str(model_binary), "+band=00", "+vdd=1.8"]
    if fault != "no plusarg":
        arguments.append(f"+haulo_params={path}")
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "f_model_ghz" not in result.stdout
    assert re.search(words, result.stdout + result.stderr), result.stdout + result.stderr
