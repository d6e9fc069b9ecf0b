"""Writes the noise_contrib*.raw test inputs into a folder (the tests call it with a temporary
folder, so no raw file is kept in the repository).

A small integrated-noise plot in ngspice's ASCII raw form (as `write` leaves it with
`set filetype=ascii`): two OTA devices under xdut.xch.xota, each with a 1/f and a channel source,
a zero diode source and one bench resistor; inoise_total is their sum in power (11.225 uV).
Variants: truncated (the last two values cut), garbled (a variable line without its type), and
missing_source (one source left out, so the sources no longer add up to the total).
Run: python3 tests/cases/make_noise_contrib.py FOLDER
"""

import math
import sys
from pathlib import Path

LEAF = {
    "inoise_total.m.xdut.xch.xota.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf": 3e-6,
    "inoise_total.m.xdut.xch.xota.xm1.msky130_fd_pr__pfet_01v8_lvt.id": 4e-6,
    "inoise_total.m.xdut.xch.xota.xm3r.msky130_fd_pr__nfet_01v8.1overf": 6e-6,
    "inoise_total.m.xdut.xch.xota.xm3r.msky130_fd_pr__nfet_01v8.id": 8e-6,
    "inoise_total_d.xdut.xch.xprn.xdwa.dsky130_fd_pr__model__parasitic__diode_pd2nw_id": 0.0,
    "inoise_total_rp": 1e-6,
}
DEVICE = {
    "inoise_total.m.xdut.xch.xota.xm1.msky130_fd_pr__pfet_01v8_lvt": 5e-6,
    "inoise_total.m.xdut.xch.xota.xm3r.msky130_fd_pr__nfet_01v8": 10e-6,
    "inoise_total_d.xdut.xch.xprn.xdwa.dsky130_fd_pr__model__parasitic__diode_pd2nw": 0.0,
}


def write(path, names, vals, drop_values=0, garble_var=None):
    lines = ["Title: noise contributions written by tests/cases/make_noise_contrib.py",
             "Date: Fri Dec 25 00:00:00  2026", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    for k, n in enumerate(names):
        lines.append(f"\t{k}\tv({n})" + ("" if k == garble_var else "\tvoltage"))
    lines.append("Values:")
    v = [vals[n] for n in names][:len(names) - drop_values]
    lines.append(f" 0\t{v[0]:.15e}")
    lines += [f"\t{x:.15e}" for x in v[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def write_all(folder):
    """The four files in `folder`."""
    folder = Path(folder)
    total = math.sqrt(sum(v * v for v in LEAF.values()))
    names = ["onoise_total", "inoise_total"] + sorted(list(DEVICE) + list(LEAF))
    vals = {"onoise_total": 100 * total, "inoise_total": total, **LEAF, **DEVICE}
    write(folder / "noise_contrib.raw", names, vals)
    write(folder / "noise_contrib_truncated.raw", names, vals, drop_values=2)
    write(folder / "noise_contrib_garbled.raw", names, vals, garble_var=3)
    missing = [n for n in names if not n.endswith("xm3r.msky130_fd_pr__nfet_01v8.id")]
    write(folder / "noise_contrib_missing_source.raw", missing, vals)


if __name__ == "__main__":
    write_all(sys.argv[1])
