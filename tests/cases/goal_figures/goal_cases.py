"""Goal-figures run folders"""

from pathlib import Path

CONFIG = Path(__file__).resolve().parent / "goals.toml"

# per corner: startup figures and the tuning figure
MET = {
    "tt_027C_1v80": {"div_tail_vds_v": 0.61, "stress_v": 1.80, "stress_start_v": 1.70, "kvco_min_mhz_v": 31.0},
    "ss_n40C_1v62": {"div_tail_vds_v": 0.41, "stress_v": 1.60, "stress_start_v": 1.58, "kvco_min_mhz_v": 24.0},
    "ff_n40C_1v98": {"div_tail_vds_v": 0.52, "stress_v": 1.90, "stress_start_v": 1.85, "kvco_min_mhz_v": 40.0},
}


def reversed_corners(figures):
    """The same values with the corners' order reversed."""
    names = list(figures)
    return {name: figures[other] for name, other in zip(names, reversed(names))}


def write_runs(base, figures, garble=None, drop=None):
    """Write run.log files as signoff leaves them, one folder a bench and corner."""
    for corner, values in figures.items():
        for bench, names in (("startup", ("div_tail_vds_v", "stress_v", "stress_start_v")), ("tuning", ("kvco_min_mhz_v",))):
            folder = Path(base, bench, corner)
            folder.mkdir(parents=True, exist_ok=True)
            lines = ["Circuit: run", "swing               =  1.22e+00 from=  1.9e-07 to=  2.0e-07"]
            for name in names:
                if (corner, name) == drop:
                    continue
                text = "2.0.3" if (corner, name) == garble else f"{values[name]}"
                lines.append(f"{name} = {text}")
            folder.joinpath("run.log").write_text("\n".join(lines) + "\n")
    return Path(base)
