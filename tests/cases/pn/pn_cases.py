"""Phase-noise bench cases"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
INDUCTANCE = 4e-9


def tank_rows(capacitance, loss, gm, frequencies):
    omega = 2 * np.pi * frequencies
    admittance = loss - gm / 2 + 1j * (omega * capacitance - 1 / (omega * INDUCTANCE))
    impedance = 1 / admittance
    return np.column_stack([frequencies, impedance.real, impedance.imag]), admittance


def write_point(folder, point, capacitance=1e-12, loss=2.6e-3, gm=21e-3, factor=2.0,
                vppd=2.0, dc_per_step=10e-15, temp_c=27.0, sv_tap=5e-9, sv_gate=1.5e-8):
    """Write one tuning point as the bench would: a tank with known C, loss and noise."""
    frequencies = np.linspace(1.5e9, 3.5e9, 401)
    kt = BOLTZMANN * (temp_c + 273.15)

    # impedance at the point and 25 mV either side
    rows, admittance = tank_rows(capacitance, loss, gm, frequencies)
    np.savetxt(folder / f"pn_{point}_ac.txt", rows, header="frequency zd zd", comments="")
    for suffix, c in (("acm", capacitance + dc_per_step / 2), ("acp", capacitance - dc_per_step / 2)):
        side, _ = tank_rows(c, loss, gm, frequencies)
        np.savetxt(folder / f"pn_{point}_{suffix}.txt", side, header="frequency zd zd", comments="")

    # output noise of a white tank current 4kTF G
    density = np.sqrt(4 * kt * factor * loss) / np.abs(admittance)
    np.savetxt(folder / f"pn_{point}_noise.txt", np.column_stack([frequencies, density]),
               header="frequency onoise_spectrum", comments="")

    with open(folder / f"pn_{point}.txt", "w") as handle:
        handle.write(f"vpp {vppd}\ngm {gm}\n")
        for name in ("vb1", "vb2", "vb3"):
            handle.write(f"sv_{name} {sv_tap}\n")
        for name in ("gp1", "gp2", "gp3"):
            handle.write(f"sv_{name} {sv_gate}\n")


def expected_dbc(capacitance=1e-12, vppd=2.0, loss=2.6e-3, factor=2.0, dc_per_step=10e-15,
                 temp_c=27.0, sv_tap=5e-9, sv_gate=1.5e-8):
    """The closed form: S_i / (V0^2 (2 C domega)^2) plus K^2 Sv / (2 df^2)."""
    kt = BOLTZMANN * (temp_c + 273.15)
    current_psd = 4 * kt * factor * loss
    leeson = current_psd / ((vppd / 2) ** 2 * (2 * capacitance * 2 * math.pi * 1e6) ** 2)
    f_of = lambda c: 1 / (2 * math.pi * math.sqrt(INDUCTANCE * c))
    kvco = (f_of(capacitance - dc_per_step / 2) - f_of(capacitance + dc_per_step / 2)) / 0.05
    fm = kvco ** 2 * (sv_tap ** 2 + (sv_gate ** 2 - sv_tap ** 2) / 2) / (2 * 1e12)
    return 10 * math.log10(leeson + fm)
