"""Phase-noise bench cases"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
INDUCTANCE = 4e-9
POINTS = ("b11_low", "b11_steep", "b10_steep", "b01_steep", "b00_steep", "b00_high")
STEEP_VTUNE = 1.075
HOLD_STEPS = 36
WINDOWS = {"low_from": 60e-9, "low_to": 80e-9, "high_from": 110e-9, "high_to": 130e-9}
PAIR = ("m.xdut.xmacro.xcore.x1.msky130_fd_pr__nfet_01v8_lvt", "m.xdut.xmacro.xcore.x2.msky130_fd_pr__nfet_01v8_lvt")
TAIL = ("r.xdut.xmacro.xcore.x7.x0.rhead", "r.xdut.xmacro.xcore.x7.x0.rbody", "r.xdut.xmacro.xcore.x9.x0.rhead",
        "r.xdut.xmacro.xcore.x9.x0.rbody", "m.xdut.xmacro.xcore.x4.msky130_fd_pr__nfet_01v8_lvt")
# The pair makes 60% of the active noise and the tail 40%, so either one left out shows.
PAIR_SHARE = 0.6
FOLLOWER = "m.xdut.xmacro.xbuf.xmfp.msky130_fd_pr__nfet_01v8_lvt"
LISTING = """\t* haulo phase_noise bench

  2372 : m.xdut.xmacro.xcore.x1.msky130_fd_pr__nfet_01v8_lvt tp tn xdut.xmacro.xcore.tail xdut.vss_macro xdut.xmacro.xcore.x1:nlowvt_model l=0.18 w=120
  2372 : m.xdut.xmacro.xcore.x2.msky130_fd_pr__nfet_01v8_lvt xdut.xmacro.xcore.tail tp tn xdut.vss_macro xdut.xmacro.xcore.x2:nlowvt_model l=0.18 w=120
  1200 : r.xdut.xmacro.xcore.x7.x0.rhead xdut.xmacro.xcore.tail xdut.xmacro.xcore.x7.x0.rb xdut.xmacro.xcore.x7.x0:rhead_model
  1200 : r.xdut.xmacro.xcore.x7.x0.rbody xdut.xmacro.xcore.x7.x0.rb xdut.xmacro.xcore.xtail_sw xdut.xmacro.xcore.x7.x0:rbody_model
  1200 : r.xdut.xmacro.xcore.x9.x0.rhead xdut.xmacro.xcore.tail xdut.xmacro.xcore.x9.x0.rb xdut.xmacro.xcore.x9.x0:rhead_model
  1200 : r.xdut.xmacro.xcore.x9.x0.rbody xdut.xmacro.xcore.x9.x0.rb xdut.xmacro.xcore.xtail_sw xdut.xmacro.xcore.x9.x0:rbody_model
  2372 : m.xdut.xmacro.xcore.x4.msky130_fd_pr__nfet_01v8_lvt xdut.xmacro.xcore.xtail_sw xdut.xmacro.xcore.xtail_en_buf xdut.vss_macro xdut.vss_macro xdut.xmacro.xcore.x4:nlowvt_model l=0.15 w=40
  1200 : r.xdut.xsupply.rvss xdut.vss_macro 0 0.25
  1200 : r.xdut.xind.rp xdut.xind.ip xdut.tp_ind 3.07
  1200 : r.xdut.xmacro.xcore.x5.x0.rhead xdut.xmacro.xcore.xvar_gp1 xdut.xmacro.xcore.x5.x0.rb xdut.xmacro.xcore.x5.x0:rhead_model
  2372 : m.xdut.xmacro.xbuf.xmfp.msky130_fd_pr__nfet_01v8_lvt xdut.vdd_macro tp outp outp xdut.xmacro.xbuf.xmfp:nlowvt_model l=0.15 w=40
  2372 : m.xdut.xmacro.xbuf.xmfn.msky130_fd_pr__nfet_01v8_lvt xdut.vdd_macro tn outn outn xdut.xmacro.xbuf.xmfn:nlowvt_model l=0.15 w=40
"""


def kt_of(temp_c):
    return BOLTZMANN * (temp_c + 273.15)


def tank_rows(capacitance, loss, gm, frequencies):
    omega = 2 * np.pi * frequencies
    admittance = loss - gm / 2 + 1j * (omega * capacitance - 1 / (omega * INDUCTANCE))
    impedance = 1 / admittance
    return np.column_stack([frequencies, impedance.real, impedance.imag]), admittance


def resonance(capacitance):
    return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * capacitance))


def write_listing(folder, text=LISTING):
    (folder / "listing.txt").write_text(text)


def write_grid(folder, band, steep_vtune=STEEP_VTUNE, steep_slope=200e6, rows=29):
    """Write a band's resonance grid: 50 mV steps at 50 MHz/V, one step at steep_slope."""
    vtune = 0.2 + 0.05 * np.arange(rows)
    slopes = np.full(rows - 1, 50e6)
    slopes[int(round((steep_vtune - 0.225) / 0.05))] = steep_slope
    frequency = 2.3e9 + np.concatenate([[0.0], np.cumsum(slopes * 0.05)])
    np.savetxt(folder / f"pn_grid_{band}.txt", np.column_stack([np.arange(rows), vtune, frequency]))


def write_noise(path, frequency, total, devices):
    """Write a one-frequency noise plot as ngspice writes it with filetype=ascii.

    devices maps each device to its output density; each also gets a smaller part vector."""
    names = [("frequency", "frequency", frequency), ("inoise_spectrum", "current-density", 0.0)]
    for name, density in devices.items():
        if name.startswith("m."):
            names += [(f"onoise.{name}", "voltage-density", density),
                      (f"onoise.{name}.id", "voltage-density", 0.9 * density)]
        else:
            names += [(f"onoise_{name}", "voltage-density", density),
                      (f"onoise_{name}_thermal", "voltage-density", density)]
    names.append(("onoise_spectrum", "voltage-density", total))
    lines = ["Title: * haulo phase_noise bench", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{name}\t{kind}" for k, (name, kind, _) in enumerate(names)]
    lines.append("Values:")
    lines.append(f" 0\t{names[0][2]:.15e}")
    lines += [f"\t{value:.15e}" for _, _, value in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def active_devices(psd, impedance):
    """Split an active noise current among the pair and tail as output densities."""
    shares = {name: PAIR_SHARE / len(PAIR) for name in PAIR}
    shares.update({name: (1 - PAIR_SHARE) / len(TAIL) for name in TAIL})
    return {name: math.sqrt(psd * share) * abs(impedance) for name, share in shares.items()}


def profile_psd(profile, theta, level):
    """The active noise current over half a cycle, with plain average level.

    stationary: level at every theta; class_b: only at 0 and pi, where the tank is
    insensitive; crest: only at pi/2, where it is most sensitive."""
    psd = np.zeros(len(theta))
    if profile == "stationary":
        psd[:] = level
    elif profile == "class_b":
        psd[[0, -1]] = level * HOLD_STEPS
    elif profile == "crest":
        psd[HOLD_STEPS // 2] = level * HOLD_STEPS
    else:
        raise ValueError(profile)
    return psd


def write_trace(path, vppd, vcm, f_low, f_high, v_low, v_high):
    """Write the transient from 60 to 130 ns: vtune steps at 80 ns, the frequency at 80.5 ns."""
    time = np.arange(60e-9, 130e-9 + 1e-15, 20e-12)
    frequency = np.where(time < 80.5e-9, f_low, f_high)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(frequency[:-1] * np.diff(time))])
    vd = vppd / 2 * np.sin(phase + 0.3)
    pin = np.interp(time, [60e-9, 80e-9, 81e-9, 130e-9], [v_low, v_low, v_high, v_high])
    np.savetxt(path, np.column_stack([time, vcm + vd / 2, vcm - vd / 2, pin]),
               header="time v(tp) v(tn) v(vtune)", comments="", fmt="%.10e")


def write_point(folder, point, capacitance=1e-12, loss=2.6e-3, gm=21e-3, active=None, profile="stationary",
                vppd=2.0, dc_per_step=10e-15, kvco_large=120e6, temp_c=27.0, sv_tap=5e-9, sv_gate=1.5e-8,
                vtune=STEEP_VTUNE, dv=0.05, own=1.0):
    """Write one tuning point as the bench would: a tank with known C, loss and noise.

    The tank's own noise is own times 4kT loss; the pair and tail add active (4kT loss
    unless given) at the balanced point, and over the held swing as profile says."""
    frequencies = np.linspace(1.5e9, 3.5e9, 401)
    kt = kt_of(temp_c)
    tank_psd = 4 * kt * loss
    active = tank_psd if active is None else active
    f0 = resonance(capacitance)

    # impedance at the point and half a step either side
    rows, _ = tank_rows(capacitance, loss, gm, frequencies)
    np.savetxt(folder / f"pn_{point}_ac.txt", rows, header="frequency zd zd", comments="")
    for suffix, c in (("acm", capacitance + dc_per_step / 2), ("acp", capacitance - dc_per_step / 2)):
        side, _ = tank_rows(c, loss, gm, frequencies)
        np.savetxt(folder / f"pn_{point}_{suffix}.txt", side, header="frequency zd zd", comments="")

    # every device's noise at the balanced point, with a follower making the tank's own
    impedance = 1 / (loss - gm / 2)
    devices = active_devices(active, impedance)
    devices[FOLLOWER] = math.sqrt(own * tank_psd) * abs(impedance)
    write_noise(folder / f"pn_{point}_balanced.raw", f0, math.sqrt(own * tank_psd + active) * abs(impedance), devices)

    # held points over half a cycle, the impedance moving with theta
    theta = np.arange(HOLD_STEPS + 1) * math.pi / HOLD_STEPS
    with open(folder / f"pn_{point}_hold.txt", "w") as handle:
        handle.write("step theta vd z_re z_im\n")
        for k, (angle, psd) in enumerate(zip(theta, profile_psd(profile, theta, active))):
            held = complex(300 + 100 * math.cos(angle), 50 + 200 * math.sin(angle))
            handle.write(f"{k} {angle:.6g} {vppd / 2 * math.cos(angle):.6g} {held.real:.6g} {held.imag:.6g}\n")
            write_noise(folder / f"pn_{point}_hold_{k}.raw", f0, math.sqrt(psd + tank_psd) * abs(held),
                        active_devices(psd, held))

    # transient a step either side of the point
    f_middle = f0 + 20e6
    write_trace(folder / f"pn_{point}_tran.txt", vppd, 1.79, f_middle - kvco_large * dv, f_middle + kvco_large * dv,
                vtune - dv, vtune + dv)

    # pair gm as ngspice's show writes it, one device a side, with a follower as decoy
    shown = ((PAIR[1], gm), (FOLLOWER, 5.7e-3), (PAIR[0], gm))
    with open(folder / f"gm_{point}.txt", "w") as handle:
        for name, value in shown:
            handle.write(f"{name}:\n")
            handle.write("    model              = nlowvt_model.16\n")
            handle.write(f"         gm             {value}\n")

    with open(folder / f"pn_{point}.txt", "w") as handle:
        handle.write(f"vtune {vtune}\ndv {dv}\nz_re {impedance:.6g}\nz_im 0\n")
        for name in ("vb1", "vb2", "vb3"):
            handle.write(f"sv_{name} {sv_tap}\n")
        for name in ("gp1", "gp2", "gp3"):
            handle.write(f"sv_{name} {sv_gate}\n")
        handle.write(f"vpp_low {vppd * 0.99}\nvpp_high {vppd * 1.01}\nvcm_low 1.79\nvcm_high 1.79\n")
        for name, value in WINDOWS.items():
            handle.write(f"{name} {value}\n")


def options_for(point, overrides):
    options = {"vtune": 0.2 if point == "b11_low" else 1.6 if point == "b00_high" else STEEP_VTUNE}
    options.update(overrides.get(point, {}))
    return options


def write_all(folder, common=None, **overrides):
    """Write every point, the listing and a grid for each band."""
    write_listing(folder)
    for band in ("11", "10", "01", "00"):
        write_grid(folder, band)
    for point in POINTS:
        write_point(folder, point, **{**(common or {}), **options_for(point, overrides)})


def expected_dbc(factor, kvco, capacitance=1e-12, vppd=2.0, loss=2.6e-3, temp_c=27.0,
                 sv_tap=5e-9, sv_gate=1.5e-8):
    """The closed form: 4kTG F / (A^2 (2 C domega)^2) plus K^2 Sv / (2 df^2)."""
    current_psd = 4 * kt_of(temp_c) * factor * loss
    leeson = current_psd / ((vppd / 2) ** 2 * (2 * capacitance * 2 * math.pi * 1e6) ** 2)
    fm = kvco ** 2 * (sv_tap ** 2 + (sv_gate ** 2 - sv_tap ** 2) / 2) / (2 * 1e12)
    return 10 * math.log10(leeson + fm)


def small_signal_kvco(capacitance=1e-12, dc_per_step=10e-15, dv=0.05):
    return (resonance(capacitance - dc_per_step / 2) - resonance(capacitance + dc_per_step / 2)) / dv
