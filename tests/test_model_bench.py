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


def test_model_follows_supply_through_the_tail(tmp_path, model_binary):
    print("lowering the supply by 10 % with a sloped varactor and flat segments")
    path = tmp_path / "params.txt"
    model_cases.write_parameter_file(path, model_cases.flat_parameters(varactor_slope=50e-15))
    vdd = 0.9 * model_cases.SUPPLY_V

    # vtune is not scaled with the supply, so at the same vtune the frequency stays
    result, figures = run_model(model_binary, path, "00", vdd=vdd, vtune=model_cases.SUPPLY_V / 2)
    assert result.returncode == 0, result.stdout + result.stderr
    expected = model_cases.lossy_frequency(model_cases.band_capacitance("00"))
    assert figures["f_model_ghz"] * 1e9 == pytest.approx(expected, rel=1e-5)

    # the tail current, and with it the swing, falls with the supply
    scale = (vdd - model_cases.TAIL_KNEE_V) / (model_cases.SUPPLY_V - model_cases.TAIL_KNEE_V)
    assert figures["swing_vppd"] == pytest.approx(2 * model_cases.steady_amplitude(expected, scale), rel=1e-4)
    assert figures["amplitude_v"] == pytest.approx(model_cases.steady_amplitude(expected, scale), rel=1e-4)

    # a higher vtune lowers the capacitance and raises the frequency
    result, figures = run_model(model_binary, path, "00", vdd=vdd, vtune=model_cases.SUPPLY_V / 2 + 0.2)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["f_model_ghz"] * 1e9 > expected * 1.005


@pytest.mark.parametrize("segment", [0, 2])
def test_model_moves_each_segment_by_its_own_tap(tmp_path, model_binary, segment):
    print(f"growing segment {segment + 1} by 100 fF per V of its tap, at 1.62 V")
    path = tmp_path / "params.txt"
    slopes = [0.0, 0.0, 0.0]
    slopes[segment] = 100e-15
    model_cases.write_parameter_file(path, model_cases.flat_parameters(segment_slopes=slopes))
    vdd = 1.62
    result, figures = run_model(model_binary, path, "00", vdd=vdd, vtune=0.9)
    assert result.returncode == 0, result.stdout + result.stderr

    # the tap moves by its own fraction of the supply step
    change = 100e-15 * model_cases.TAP_FRACTIONS[segment] * (vdd - model_cases.SUPPLY_V)
    capacitance = model_cases.band_capacitance("00") + change
    assert figures["capacitance_f"] == pytest.approx(capacitance, rel=1e-6)
    assert figures["f_model_ghz"] * 1e9 == pytest.approx(model_cases.lossy_frequency(capacitance), rel=1e-5)


@pytest.mark.parametrize("band, shift", [("00", 20e-15), ("01", -40e-15), ("10", 70e-15), ("11", 50e-15)])
def test_model_reads_each_bands_tuning_shift(tmp_path, model_binary, band, shift):
    print(f"shifting the core in place by a different amount in each band, band {band}")
    path = tmp_path / "params.txt"
    model_cases.write_parameter_file(path, model_cases.flat_parameters(tuning_shifts=(20e-15, -40e-15, 70e-15, 50e-15)))
    result, figures = run_model(model_binary, path, band)
    assert result.returncode == 0, result.stdout + result.stderr
    capacitance = model_cases.band_capacitance(band) + shift
    assert figures["capacitance_f"] == pytest.approx(capacitance, rel=1e-6)
    assert figures["f_model_ghz"] * 1e9 == pytest.approx(model_cases.lossy_frequency(capacitance), rel=1e-5)


@pytest.mark.parametrize("vdd, band, shift", [(1.71, "00", 15e-15), (1.89, "00", -15e-15), (1.71, "11", -30e-15),
                                              (1.71, "01", 0.0), (1.71, "10", -15e-15)])
def test_model_interpolates_the_supply_shift(tmp_path, model_binary, vdd, band, shift):
    print(f"shifting the core in place by +30 fF at 1.62 V with no unit and -60 fF with three, "
          f"read at {vdd} V in band {band}")
    path = tmp_path / "params.txt"
    model_cases.write_parameter_file(path, model_cases.flat_parameters(
        supply_shifts=((30e-15, 0.0, -30e-15), (-60e-15, 0.0, 60e-15))))
    result, figures = run_model(model_binary, path, band, vdd=vdd, vtune=0.9)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["capacitance_f"] == pytest.approx(model_cases.band_capacitance(band) + shift, rel=1e-6, abs=1e-20)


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
                                          ("missing segment", "no parameter segment_change_f\\[2\\]\\[1\\]\\[0\\]\\[1\\]"),
                                          ("falling taps", "segment_bias_v\\[1\\] does not rise at 2"),
                                          ("garbled line", "expected a name and a number"),
                                          ("missing file", "cannot open"),
                                          ("no plusarg", "no \\+haulo_params")])
def test_model_stops_on_bad_parameters(tmp_path, model_binary, fault, words):
    print(f"running the model with a {fault}")
    path = tmp_path / "params.txt"
    pairs = model_cases.flat_parameters()
    if fault == "missing key":
        pairs = [pair for pair in pairs if pair[0] != "series_resistance_ohm"]
    if fault == "missing segment":
        pairs = [pair for pair in pairs if pair[0] != "segment_change_f[2][1][0][1]"]
    if fault == "falling taps":
        pairs = [(name, -1.0 if name == "segment_bias_v[1][2]" else value) for name, value in pairs]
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


# KVCO and pushing

def test_slopes_are_difference_quotients():
    print("reading slopes between three points given out of order")
    points = {0.7: 2.450e9, 0.3: 2.400e9, 0.5: 2.420e9}
    found = model_fit.slopes(points)
    assert [centre for centre, _ in found] == pytest.approx([0.4, 0.6])
    assert [slope for _, slope in found] == pytest.approx([100e6, 150e6], rel=1e-9)


@pytest.mark.parametrize("points, words", [({0.5: 2.4e9}, "at least two"), ({0.5: 2.4e9, 0.5 + 1e-9: 2.5e9}, "coincide")])
def test_slopes_need_distinct_points(points, words):
    print(f"reading slopes from {len(points)} point(s)")
    with pytest.raises(model_fit.ModelError, match=words):
        model_fit.slopes(points)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_slope_errors_pick_the_worst_by_magnitude(order):
    print(f"comparing slopes with the errors {order}")
    transistors = {"00": [(0.4, 100e6), (0.6, 150e6)], "11": [(0.4, 80e6), (0.6, 120e6)]}
    model = {"00": [(0.4, 105e6), (0.6, 150e6)], "11": [(0.4, 80e6), (0.6, 108e6)]}
    if order == "falling":
        model = {"00": [(0.4, 100e6), (0.6, 138e6)], "11": [(0.4, 84e6), (0.6, 120e6)]}
    errors, worst = model_fit.slope_errors(model, transistors)
    assert worst == (("11", 0.6) if order == "rising" else ("00", 0.6))
    assert errors[worst] == pytest.approx(-10.0 if order == "rising" else -8.0, rel=1e-9)
    assert errors[("00", 0.4)] == pytest.approx(5.0 if order == "rising" else 0.0, abs=1e-9)


def test_slope_errors_catch_a_factor_of_two_and_a_sign():
    print("comparing a doubled and a negated slope")
    errors, worst = model_fit.slope_errors({"00": [(0.9, 200e6)], "11": [(0.9, 120e6)]},
                                           {"00": [(0.9, 100e6)], "11": [(0.9, -120e6)]})
    assert errors[("00", 0.9)] == pytest.approx(100.0)
    assert errors[("11", 0.9)] == pytest.approx(-200.0)
    assert worst == ("11", 0.9)


@pytest.mark.parametrize("model, words", [({"00": [(0.5, 1e6)]}, "different points"), ({}, "no model slopes")])
def test_slope_errors_need_matching_points(model, words):
    print("comparing slopes at different points")
    with pytest.raises(model_fit.ModelError, match=words):
        model_fit.slope_errors(model, {"00": [(0.4, 1e6)]})
    with pytest.raises(model_fit.ModelError, match="zero"):
        model_fit.slope_errors({"00": [(0.4, 1e6)]}, {"00": [(0.4, 0.0)]})


def test_step_frequencies_read_each_step():
    print("reading a sine that steps from 2.5 to 2.4 GHz at 100 ns")
    time = np.arange(0.0, 200e-9, 10e-12)
    phase = 2 * math.pi * np.where(time < 100e-9, 2.5e9 * time, 2.5e9 * 100e-9 + 2.4e9 * (time - 100e-9))
    found = model_fit.step_frequencies(time, np.sin(phase), [100e-9, time[-1]], 16e-9)
    assert found[0][0] == pytest.approx(2.5e9, rel=2e-5)
    assert found[1][0] == pytest.approx(2.4e9, rel=2e-5)
    assert abs(found[0][1]) < 2e-5 and abs(found[1][1]) < 2e-5


@pytest.mark.parametrize("rate", [1e-3, -1e-3])
def test_step_frequencies_measure_drift(rate):
    print(f"reading a sine whose frequency moves by {rate * 100} % over 16 ns")
    time = np.arange(0.0, 50e-9, 10e-12)
    frequency = 2.5e9 * (1 + rate * (time - time[-1] + 16e-9) / 16e-9)
    phase = 2 * math.pi * np.cumsum(frequency) * 10e-12
    (_, drift), = model_fit.step_frequencies(time, np.sin(phase), [time[-1]], 16e-9)
    assert drift == pytest.approx(rate / 2, rel=0.1)


def test_step_frequencies_outside_trace_fail():
    print("reading past the trace and over a dead one")
    time = np.arange(0.0, 50e-9, 10e-12)
    with pytest.raises(model_fit.ModelError, match="outside"):
        model_fit.step_frequencies(time, np.sin(2 * math.pi * 2.5e9 * time), [60e-9], 16e-9)
    with pytest.raises(model_fit.ModelError, match="rising crossings"):
        model_fit.step_frequencies(time, np.zeros_like(time), [time[-1]], 16e-9)


# schedules and decks

@pytest.mark.parametrize("vdd, low, high", [(1.8, 0.3, 1.5), (1.62, 0.21, 1.41), (1.98, 0.39, 1.59)])
def test_kvco_points_stay_in_range(vdd, low, high):
    print(f"laying the KVCO points at {vdd} V")
    points = model_bench.kvco_vtunes(vdd)
    assert len(points) == 7 and points[3] == pytest.approx(vdd / 2)
    assert points[0] == pytest.approx(low) and points[-1] == pytest.approx(high)
    assert points[0] >= model_bench.VTUNE_MARGIN and points[-1] <= vdd - model_bench.VTUNE_MARGIN


def test_schedule_of_a_pushing_band():
    print("laying out band 00 at 1.62 V")
    points = model_bench.schedule(1.62, "00")
    assert points[0] == pytest.approx((0.81, 1.62, 0.0, model_bench.MID_STOP))
    assert [point[0] for point in points[1:7]] == pytest.approx([0.61, 0.41, 0.21, 1.01, 1.21, 1.41])
    assert [value for point in points[7:] for value in point[:2]] == pytest.approx([0.9, 1.62, 0.9, 1.8, 0.9, 1.98])

    # each point starts where the last stopped, on whole nanoseconds, longer after a larger step
    for previous, point in zip(points, points[1:]):
        assert point[2] == pytest.approx(previous[3])
        assert point[3] * 1e9 == pytest.approx(round(point[3] * 1e9), abs=1e-6)
        assert point[3] - point[2] >= model_bench.SETTLE_BASE + model_bench.READ_TIME - 1e-12
    small = points[2][3] - points[2][2]
    large = points[4][3] - points[4][2]
    assert large - small == pytest.approx(model_bench.SETTLE_PER_VTUNE * 0.6, abs=1e-9)


def test_schedule_skips_points_it_holds():
    print("laying out band 00 at 1.8 V, whose mid vtune is the pushing point")
    points = model_bench.schedule(1.8, "00")
    pairs = [(round(point[0], 6), round(point[1], 6)) for point in points]
    assert len(pairs) == len(set(pairs)) == 9
    assert pairs[-2:] == [(0.9, 1.62), (0.9, 1.98)]
    assert len(model_bench.schedule(1.8, "01")) == 7


def test_pwl_holds_each_point():
    print("writing the vtune steps as a PWL vector")
    points = [(0.9, 1.8, 0.0, 200e-9), (0.7, 1.8, 200e-9, 240e-9), (0.5, 1.62, 240e-9, 290e-9)]
    text = model_bench.pwl(points, lambda point: point[0])
    numbers = [float(word) for word in text.strip("[] ").split()]
    assert numbers == pytest.approx([0.0, 0.9, 200e-9, 0.9, 201e-9, 0.7, 240e-9, 0.7, 241e-9, 0.5])


def test_deck_steps_supply_only_for_pushing_bands():
    print("writing band 11's and band 10's decks")
    settings = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "vdd": 1.8}
    pushing = model_bench.transistor_deck(settings, "11", model_bench.schedule(1.8, "11"))
    plain = model_bench.transistor_deck(settings, "10", model_bench.schedule(1.8, "10"))
    assert "alter @vdd[pwl]" in pushing and "alter @vband0[pwl]" in pushing and "alter @vband1[pwl]" in pushing
    assert "alter @vdd" not in plain and ".param bit0=0 bit1=1" in plain
    assert "vstiff vtune vtune_src 0" in plain


@pytest.mark.parametrize("vdd, supplies", [(1.8, [1.62, 1.8, 1.98]), (1.62, [1.62, 1.8, 1.98]),
                                           (1.7, [1.62, 1.7, 1.8, 1.98])])
def test_segment_supplies_hold_the_corner(vdd, supplies):
    print(f"laying the segments' supplies at {vdd} V")
    assert model_bench.segment_supplies(vdd) == pytest.approx(supplies)


def test_segment_rows_keep_both_ends():
    print("thinning the C-V points")
    for vdd in (1.62, 1.8, 1.98):
        grid = model_bench.vtune_grid(vdd)
        rows = model_bench.segment_rows(grid)
        assert rows[0] == grid[0] and rows[-1] == grid[-1]
        assert all(0.15 < b - a < 0.25 for a, b in zip(rows, rows[1:]))


# the report

def report_inputs(vdd=1.8, kvco=150e6, pushing=-170e6, model_kvco=None, model_pushing=None):
    """Return model and transistor results on straight lines, for the report."""
    model_kvco = kvco if model_kvco is None else model_kvco
    model_pushing = pushing if model_pushing is None else model_pushing
    model, circuit = {}, {}
    for n, code in enumerate(model_fit.BANDS):
        base = 2.5e9 - 0.1e9 * n
        points = {}
        for vtune in model_bench.kvco_vtunes(vdd):
            points[(vtune, vdd)] = base + kvco * (vtune - vdd / 2)
            model[(code, vdd, vtune)] = {"f_model_ghz": (base + model_kvco * (vtune - vdd / 2)) / 1e9,
                                         "swing_vppd": 2.4, "startup_ns": 50.0}
        for supply in model_bench.segment_supplies(vdd):
            at = base + kvco * (model_bench.PUSHING_VTUNE - vdd / 2)
            points[(model_bench.PUSHING_VTUNE, supply)] = at + pushing * (supply - vdd)
            model[(code, supply, model_bench.PUSHING_VTUNE)] = {
                "f_model_ghz": (at + model_pushing * (supply - vdd)) / 1e9, "swing_vppd": 2.4, "startup_ns": 50.0}
        circuit[code] = {"mid": {"frequency": base, "swing": 2.4, "startup": 50e-9}, "points": points}
    return model, circuit


def printed(capsys, name):
    values = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines()
              if line.startswith(f"{name} =")]
    assert len(values) == 1, name
    return values[0]


@pytest.mark.parametrize("model_kvco, expected", [(165e6, 10.0), (75e6, 50.0), (-150e6, 200.0)])
def test_report_reads_kvco_error(capsys, model_kvco, expected):
    print(f"reporting a model KVCO of {model_kvco / 1e6:.0f} MHz/V against 150")
    model, circuit = report_inputs(model_kvco=model_kvco)
    model_bench.report({"vdd": 1.8}, model, circuit)
    output = capsys.readouterr().out
    assert f"kvco_err_pct = {expected:.4f}" in output
    assert "pushing_err_pct = 0.0000" in output
    assert "kvco_transistor_00_0v40_mhz_v = 150.00" in output


@pytest.mark.parametrize("model_pushing, expected", [(-340e6, 100.0), (170e6, 200.0), (-187e6, 10.0)])
def test_report_reads_pushing_error(capsys, model_pushing, expected):
    print(f"reporting a model pushing of {model_pushing / 1e6:.0f} MHz/V against -170")
    model, circuit = report_inputs(vdd=1.62, model_pushing=model_pushing)
    model_bench.report({"vdd": 1.62}, model, circuit)
    assert printed(capsys, "pushing_err_pct") == pytest.approx(expected, rel=1e-4)


def test_report_without_a_band_fails():
    print("reporting with band 10's transistor run missing")
    model, circuit = report_inputs()
    del circuit["10"]
    with pytest.raises(model_fit.ModelError, match="10"):
        model_bench.report({"vdd": 1.8}, model, circuit)


def test_tuning_shifts_keep_the_middle_bands_offset_out():
    print("sharing out the residuals in place, with a whole unit's offset in band 01")
    vtunes = [0.5, 0.9, 1.3]
    residuals = {"00": [1.0, 2.0, 4.0], "11": [7.0, 5.0, 6.0],
                 "01": [90.0, 89.0, 95.0], "10": [-3.0, -1.0, 2.0]}
    rows = model_bench.tuning_shifts(vtunes, residuals)
    assert rows[0] == pytest.approx([1.0, 2.0, 4.0])
    assert rows[3] == pytest.approx([7.0, 5.0, 6.0])

    # the middle bands keep their shape on 00's and 11's offsets at mid vtune
    assert rows[1] == pytest.approx([1.0 + 3.0, 3.0, 3.0 + 6.0])
    assert rows[2] == pytest.approx([4.0 - 2.0, 4.0, 4.0 + 3.0])


def test_passes_add_their_shifts_point_by_point():
    print("adding a second pass's shifts to the first's")
    first = [[1.0, 2.0, 3.0], [-4.0, 0.5, 6.0]]
    second = [[0.25, -2.0, 1.0], [4.0, 0.0, -7.0]]
    expected = np.array([[1.25, 0.0, 4.0], [0.0, 0.5, -1.0]])
    assert np.asarray(model_bench.accumulate(first, second)) == pytest.approx(expected)
    assert np.asarray(model_bench.accumulate(second, first)) == pytest.approx(expected)


@pytest.mark.parametrize("additions", [[[1.0, 2.0], [3.0, 4.0, 5.0]], [[1.0, 2.0, 3.0]]])
def test_passes_of_another_shape_fail(additions):
    print(f"adding shifts shaped {[len(row) for row in additions]} to two rows of three")
    with pytest.raises(model_fit.ModelError, match="shape"):
        model_bench.accumulate([[0.0] * 3, [0.0] * 3], additions)


def test_lane_runs_queued_jobs_once_and_waits_for_results():
    print("sharing six jobs between a helper and the caller")
    import concurrent.futures
    calls = []
    lane = model_bench.Lane([(n, (lambda n=n: calls.append(n) or n * n)) for n in range(4)])
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        helper = pool.submit(lane.drain)
        lane.add_first([("a", lambda: calls.append("a") or "A"), ("b", lambda: calls.append("b") or "B")])
        assert lane.wait_for(["b", "a"]) == ["B", "A"]
        lane.close()
        lane.drain()
        helper.result()
    assert sorted(map(str, calls)) == ["0", "1", "2", "3", "a", "b"]
    assert [lane.results[n] for n in range(4)] == [0, 1, 4, 9]


def test_lane_helper_waits_for_later_jobs_until_closed():
    print("queuing jobs one at a time while the helper waits on an empty lane")
    import concurrent.futures
    import threading
    lane = model_bench.Lane([])
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        helper = pool.submit(lane.drain)
        for key in ("first", "later"):
            started = threading.Event()
            lane.add_first([(key, lambda started=started: started.set() or threading.get_ident())])
            assert started.wait(5)
            assert lane.wait_for([key])[0] != threading.get_ident()
            assert not helper.done()
        lane.close()
        helper.result(timeout=5)


def test_lane_failure_wakes_a_waiting_helper():
    print("failing a job while the helper waits for more")
    import concurrent.futures

    def broken():
        raise model_fit.ModelError("deck failed")

    lane = model_bench.Lane([])
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        helper = pool.submit(lane.drain)
        with pytest.raises(model_fit.ModelError, match="deck failed"):
            lane.run(("bad", broken))
        assert helper.result(timeout=5) is None


def test_lane_reports_a_failed_job():
    print("failing one queued job")

    def broken():
        raise model_fit.ModelError("deck failed")

    lane = model_bench.Lane([("bad", broken), ("good", lambda: 1)])
    with pytest.raises(model_fit.ModelError, match="deck failed"):
        lane.drain()
    assert lane.jobs == []
    with pytest.raises(model_fit.ModelError, match="beside this one failed"):
        lane.wait_for(["good"])


@pytest.mark.parametrize("order", [3, 5])
def test_harmonic_drive_sets_the_tanks_voltage(order):
    print(f"driving harmonic {order} from a 1 mA source current in the sine's phase")
    frequency, capacitance, inductance, resistance = 2.5e9, 1e-12, 4e-9, 6.0
    core = [{"sources": {k: (1e-3 if k == order else 0.0) * amplitude + 0j for k in model_bench.HARMONICS}}
            for amplitude in model_bench.AMPLITUDES]
    drive = model_bench.harmonic_drive(core, frequency, 1.0, capacitance, inductance, resistance)

    # the tank at the harmonic is nearly its capacitance less the inductor's part
    omega = 2 * math.pi * frequency * order
    tank = 1j * omega * capacitance + 1 / (resistance + 1j * omega * inductance)
    peak, phase = drive[order]
    assert peak == pytest.approx(1e-3 / abs(tank), rel=1e-9)
    assert 1e-3 / (omega * capacitance) < peak < 1e-3 / (omega * capacitance * (1 - 1 / order ** 2)) * 1.01

    # a current in phase with sin(wt) sets -j/(w C) across the tank, turned by (-j)^k
    time = np.linspace(0.0, 1 / frequency, 2001)
    wave = peak * np.sin(order * 2 * math.pi * frequency * time + math.radians(phase))
    expected = (-1e-3 / tank * (-1j) ** order * np.exp(1j * omega * time)).real
    assert wave == pytest.approx(expected, abs=1e-9)
    other = 8 - order
    assert drive[other][0] == 0.0
