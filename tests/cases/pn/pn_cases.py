"""Phase-noise bench cases"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
INDUCTANCE = 4e-9
POINTS = ("b11_low", "b11_steep", "b10_steep", "b01_steep", "b00_steep", "b00_high")
STEEP_VTUNE = 1.075
LISTING = """\t* haulo phase_noise bench

  2372 : m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8_lvt tp tn xdut.xcore.tail 0 xdut.xcore.x1:nlowvt_model l=0.15 w=60
  2372 : m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8_lvt tn tp xdut.xcore.tail 0 xdut.xcore.x2:nlowvt_model l=0.15 w=60
  2372 : m.xdut.xbuf.xmfp.msky130_fd_pr__nfet_01v8_lvt vdd tp outp outp xdut.xbuf.xmfp:nlowvt_model l=0.15 w=40
  2372 : m.xdut.xbuf.xmfn.msky130_fd_pr__nfet_01v8_lvt vdd tn outn outn xdut.xbuf.xmfn:nlowvt_model l=0.15 w=40
"""


def tank_rows(capacitance, loss, gm, frequencies):
    omega = 2 * np.pi * frequencies
    admittance = loss - gm / 2 + 1j * (omega * capacitance - 1 / (omega * INDUCTANCE))
    impedance = 1 / admittance
    return np.column_stack([frequencies, impedance.real, impedance.imag]), admittance


def write_listing(folder):
    (folder / "listing.txt").write_text(LISTING)


def write_grid(folder, band, steep_vtune=STEEP_VTUNE, steep_slope=200e6, rows=29):
    """Write a band's resonance grid: 50 mV steps at 50 MHz/V, one step at steep_slope."""
    vtune = 0.2 + 0.05 * np.arange(rows)
    slopes = np.full(rows - 1, 50e6)
    slopes[int(round((steep_vtune - 0.225) / 0.05))] = steep_slope
    frequency = 2.3e9 + np.concatenate([[0.0], np.cumsum(slopes * 0.05)])
    np.savetxt(folder / f"pn_grid_{band}.txt", np.column_stack([np.arange(rows), vtune, frequency]))


def write_point(folder, point, capacitance=1e-12, loss=2.6e-3, gm=21e-3, factor=2.0,
                vppd=2.0, dc_per_step=10e-15, temp_c=27.0, sv_tap=5e-9, sv_gate=1.5e-8,
                vtune=STEEP_VTUNE, dv=0.05):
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

    # pair gm as ngspice's show writes it, one device a side, with a follower as decoy
    devices = (("xdut.xcore.x2", gm), ("xdut.xbuf.xmfp", 5.7e-3), ("xdut.xcore.x1", gm))
    with open(folder / f"gm_{point}.txt", "w") as handle:
        for name, value in devices:
            handle.write(f"m.{name}.msky130_fd_pr__nfet_01v8_lvt:\n")
            handle.write(f"    model              = {name}:nlowvt_model.16\n")
            handle.write(f"         gm             {value}\n")

    with open(folder / f"pn_{point}.txt", "w") as handle:
        handle.write(f"vtune {vtune}\ndv {dv}\nvpp {vppd}\n")
        for name in ("vb1", "vb2", "vb3"):
            handle.write(f"sv_{name} {sv_tap}\n")
        for name in ("gp1", "gp2", "gp3"):
            handle.write(f"sv_{name} {sv_gate}\n")


def write_all(folder, **overrides):
    """Write every point, the listing and a grid for each band."""
    write_listing(folder)
    for band in ("11", "10", "01", "00"):
        write_grid(folder, band)
    for point in POINTS:
        options = {"vtune": 0.2 if point == "b11_low" else 1.6 if point == "b00_high" else STEEP_VTUNE}
        options.update(overrides.get(point, {}))
        write_point(folder, point, **options)


def expected_dbc(capacitance=1e-12, vppd=2.0, loss=2.6e-3, factor=2.0, dc_per_step=10e-15,
                 temp_c=27.0, sv_tap=5e-9, sv_gate=1.5e-8, dv=0.05):
    """The closed form: S_i / (V0^2 (2 C domega)^2) plus K^2 Sv / (2 df^2)."""
    kt = BOLTZMANN * (temp_c + 273.15)
    current_psd = 4 * kt * factor * loss
    leeson = current_psd / ((vppd / 2) ** 2 * (2 * capacitance * 2 * math.pi * 1e6) ** 2)
    f_of = lambda c: 1 / (2 * math.pi * math.sqrt(INDUCTANCE * c))
    kvco = (f_of(capacitance - dc_per_step / 2) - f_of(capacitance + dc_per_step / 2)) / dv
    fm = kvco ** 2 * (sv_tap ** 2 + (sv_gate ** 2 - sv_tap ** 2) / 2) / (2 * 1e12)
    return 10 * math.log10(leeson + fm)
