"""Plots of the datasheet (doc/*.png), made from the records that the benches write.

    python3 doc/plots.py function build/.../function.dat OUT.png   wake-up and burst (function bench)
    python3 doc/plots.py ac build/.../ac.dat OUT.png               gain against frequency (ac bench)
    python3 doc/plots.py psrr build/.../psrr.dat OUT.png           rejection on both pins (psrr bench)

    python3 doc/plots.py timing build/.../function.dat OUT.png       PD, CLK32, FS, READY (function bench)
    python3 doc/plots.py ac_corners OUT.png CORNER=ac.dat ...     gain at each corner (ac bench)
    python3 doc/plots.py noise OUT.png CORNER=FOLDER ...          input noise density (the model
                                        bench's .noise on transistors, and the fitted model)
    python3 doc/plots.py model_thd OUT.png CORNER=thd_amplitude.csv ...   THD against amplitude
    python3 doc/plots.py wake OUT.png FOLDER                      wake-up with a live input (model)

`make plots` reruns the benches through signoff and rewrites doc/function_tt.png, doc/ac_tt.png,
doc/psrr_tt.png, doc/timing_tt.png and doc/ac_corners.png; `make model-long` rewrites doc/noise.png,
doc/model_thd.png and doc/wake_signal.png. Each plot's title names the bench, corner and
netlists it comes from (the OTA core extracted, the other blocks schematic), or the model."""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gulltail import wavefile  # noqa: E402


def _finish(fig, a, png, xlabel, ylabel, title, legend=7, which="both"):
    """Labels, title, legend (font size, or None), grid, and the PNG at 80 dpi."""
    a.set_xlabel(xlabel)
    a.set_ylabel(ylabel)
    a.set_title(title, fontsize=9)
    if legend:
        a.legend(fontsize=legend)
    a.grid(alpha=0.3, which=which)
    fig.tight_layout()
    fig.savefig(png, dpi=80)


def function(dat, png):
    d = wavefile.read(dat, columns=["time", "vout1", "vout2", "vref", "fs", "pd", "fsg", "rdy1"])
    t = d["time"] * 1e3
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 5), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    a1.plot(t, d["vout1"], lw=0.8, label="OUT1")
    a1.plot(t, d["vout2"], lw=0.8, label="OUT2")
    a1.plot(t, d["vref"], lw=0.8, ls="--", label="VREF")
    a1.set_ylabel("V")
    a1.legend(loc="lower right")
    a1.set_title("Wake-up with fast restore on, then a 1 kHz burst after READY (2 mVpp on channel 1, 1 mVpp in\n"
                 "antiphase on channel 2), whole circuit, extracted OTA core, tt (function bench; doc/plots.py)", fontsize=9)
    a2.plot(t, d["pd"], lw=0.8, label="PD")
    a2.plot(t, d["fs"], lw=0.8, label="FS (gt_seq)")
    a2.plot(t, d["fsg"], lw=0.8, label="switch gate (gt_ramp)")
    a2.plot(t, d["rdy1"], lw=0.8, ls="--", label="READY1")
    a2.set_ylabel("V")
    a2.set_xlabel("time (ms)")
    a2.legend(loc="center right", fontsize=7)
    for a in (a1, a2):
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=80)


def ac(dat, png):
    d = wavefile.read(dat, columns=["frequency", "gdb1", "gdb2"])
    fig, a = plt.subplots(figsize=(7, 3.5))
    a.semilogx(d["frequency"], d["gdb1"], lw=1, label="channel 1")
    a.semilogx(d["frequency"], d["gdb2"], lw=1, ls="--", label="channel 2")
    a.axhspan(39.5, 40.5, xmin=0, xmax=1, color="g", alpha=0.1)
    a.axvline(20, color="k", lw=0.5, ls=":")
    a.axvline(2e3, color="k", lw=0.5, ls=":")
    a.set_ylim(20, 45)
    _finish(fig, a, png, "frequency (Hz)", "OUTn / (ELPn - ELNn) (dB)",
            "Differential gain of each channel, 2 pF load, electrodes through 10 kOhm, extracted OTA core, tt\n(ac bench; doc/plots.py)")


def psrr(dat, png):
    names = ["a_diff", "a_vdd_out", "a_vdd_outref", "a_vss_out", "a_vss_outref", "a_cm_out", "a_cm_outref"]
    d = wavefile.read(dat, columns=["frequency"] + [n + ch for ch in "12" for n in names])
    f = d["frequency"]
    fig, a = plt.subplots(figsize=(7, 3.5))
    for name, label in (("a_vdd_out", "VDD pin, OUT"), ("a_vdd_outref", "VDD pin, OUT - VREF"),
                        ("a_vss_out", "VSS pin, OUT"), ("a_vss_outref", "VSS pin, OUT - VREF"),
                        ("a_cm_out", "common mode, OUT")):
        line, = a.semilogx(f, 20 * np.log10(d["a_diff1"] / d[name + "1"]), lw=1, label=label + ", channel 1")
        a.semilogx(f, 20 * np.log10(d["a_diff2"] / d[name + "2"]), lw=1, ls="--", color=line.get_color())
    a.axhline(60, color="k", lw=0.5, ls=":")
    _finish(fig, a, png, "frequency (Hz)", "input-referred rejection (dB)",
            "Rejection of each pin and of common mode, against the macro's VSS, extracted OTA core, tt\n"
            "(psrr bench, channel 2 dashed; doc/plots.py)")


def timing(dat, png):
    d = wavefile.read(dat, columns=["time", "pd", "clk32", "fs", "fsg", "rdy1"])
    t = d["time"] * 1e3
    keep = t <= 7.0
    fig, a = plt.subplots(figsize=(7, 2.6))
    vdd = max(d["pd"].max(), d["clk32"].max())
    for k, (name, label) in enumerate((("rdy1", "READY1"), ("fsg", "switch gate"), ("fs", "FS"),
                                       ("clk32", "CLK32"), ("pd", "PD"))):
        a.plot(t[keep], 1.4 * k + d[name][keep] / vdd, lw=0.8)
        a.text(-0.1, 1.4 * k + 0.3, label, ha="right", fontsize=7)
    a.set_yticks([])
    a.set_xlim(-1.2, 7.0)
    a.set_xlabel("time (ms)")
    a.set_title("Wake-up timing with fast restore on (FR = 1), whole circuit with gt_seq, tt (function bench; doc/plots.py)", fontsize=9)
    a.grid(alpha=0.3, axis="x")
    fig.tight_layout()
    fig.savefig(png, dpi=80)


def _pairs(args):
    out = []
    for arg in args:
        name, sep, path = arg.partition("=")
        if not sep:
            sys.exit(f"expected CORNER=PATH, not {arg!r}")
        out.append((name, Path(path)))
    return out


def ac_corners(png, *args):
    fig, a = plt.subplots(figsize=(7, 3.5))
    for corner, dat in _pairs(args):
        d = wavefile.read(dat, columns=["frequency", "gdb1", "gdb2"])
        line, = a.semilogx(d["frequency"], d["gdb1"], lw=1, label=corner)
        a.semilogx(d["frequency"], d["gdb2"], lw=1, ls="--", color=line.get_color())
    a.axhspan(39.5, 40.5, color="g", alpha=0.1)
    a.axvline(20, color="k", lw=0.5, ls=":")
    a.axvline(2e3, color="k", lw=0.5, ls=":")
    a.set_ylim(20, 45)
    _finish(fig, a, png, "frequency (Hz)", "OUTn / (ELPn - ELNn) (dB)",
            "Differential gain at each corner, 2 pF load, extracted OTA core\n(ac bench, channel 1 solid, channel 2 dashed; doc/plots.py)")


def noise(png, *args):
    import json
    fig, a = plt.subplots(figsize=(7, 3.5))
    for corner, folder in _pairs(args):
        d = wavefile.read(folder / "noise.dat", columns=["frequency", "inoise_spectrum"])
        p = json.loads((folder / "params.json").read_text())["params"]
        f = d["frequency"]
        line, = a.loglog(f, 1e9 * d["inoise_spectrum"], lw=1, label=f"{corner}, transistors")
        a.loglog(f, 1e9 * np.sqrt(p["sw"] + p["kf"] / f), lw=0.8, ls="--", color=line.get_color(),
                 label=f"{corner}, model")
    a.legend(fontsize=6, ncol=2)
    _finish(fig, a, png, "frequency (Hz)", "input-referred noise (nV/rtHz)",
            "Input noise density, from ELP, electrodes through 10 kOhm, extracted OTA core\n(model bench's .noise, and the fitted model; doc/plots.py)", legend=None)


def model_thd(png, *args):
    fig, a = plt.subplots(figsize=(7, 3.5))
    for corner, csv in _pairs(args):
        d = np.loadtxt(csv, delimiter=",", skiprows=1, ndmin=2)
        if d.shape[0] < 2 or d.shape[1] != 2:
            sys.exit(f"{csv}: not a table of amplitude and THD")
        a.semilogx(d[:, 0], d[:, 1], lw=1, label=corner)
    a.axhline(-40, color="k", lw=0.5, ls=":")
    a.axvline(5, color="k", lw=0.5, ls=":")
    _finish(fig, a, png, "differential input (mVpp), 100 Hz", "THD (dB)",
            "THD against amplitude, model fitted at each corner (make model-long; doc/plots.py)")


def wake(png, folder):
    folder = Path(folder)
    d = np.load(folder / "wake_worst.npz")
    t, v, t_rel = d["t"], d["v"], float(d["t_rel"])
    grid = np.arange(0, t[-1], 1e-4)
    vg = np.interp(grid, t, v)
    mean = np.convolve(vg, np.ones(100) / 100, mode="valid")       # over one 10 ms period
    fig, a = plt.subplots(figsize=(7, 3.5))
    a.plot(t, 1e3 * v, lw=0.3, label="OUT - VREF")
    a.plot(grid[99:] - 0.005, 1e3 * mean, lw=1.2, color="r", label="its mean over a period (offset)")
    a.axvline(t_rel, color="k", lw=0.5, ls=":")
    a.axhspan(-10, 10, color="g", alpha=0.15)
    a.legend(fontsize=7, loc="lower right")
    _finish(fig, a, png, "time (s)", "OUT - VREF (mV)",
            f"Wake-up with a 5 mVpp 100 Hz input present, released at its worst phase,\nmodel fitted at {d['corner']} (make model-long; doc/plots.py)",
            legend=None, which="major")


def main():
    kinds = {"function": function, "ac": ac, "psrr": psrr, "timing": timing}
    multi = {"ac_corners": ac_corners, "noise": noise, "model_thd": model_thd, "wake": wake}
    if len(sys.argv) == 4 and sys.argv[1] in kinds:
        kinds[sys.argv[1]](Path(sys.argv[2]), Path(sys.argv[3]))
    elif len(sys.argv) >= 4 and sys.argv[1] in multi:
        multi[sys.argv[1]](Path(sys.argv[2]), *sys.argv[3:])
    else:
        sys.exit(__doc__)
    print(f"wrote {sys.argv[2] if sys.argv[1] in multi else sys.argv[3]}")


if __name__ == "__main__":
    main()
