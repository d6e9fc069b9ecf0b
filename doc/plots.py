"""Plots of the datasheet (doc/*.png), made from the records that the benches write.

    python3 doc/plots.py function build/.../function.dat OUT.png   wake-up and burst (function bench)
    python3 doc/plots.py ac build/.../ac.dat OUT.png               gain against frequency (ac bench)
    python3 doc/plots.py psrr build/.../psrr.dat OUT.png           rejection on both pins (psrr bench)

`make plots` reruns the benches at tt through signoff and rewrites doc/function_tt.png,
doc/ac_tt.png and doc/psrr_tt.png; each plot's title names the bench, corner and netlists it
comes from (the OTA core extracted, the other blocks schematic)."""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gulltail import wavefile  # noqa: E402


def function(dat, png):
    d = wavefile.read(dat, columns=["time", "vout", "vref", "fs", "pd", "fsg", "rdy"])
    t = d["time"] * 1e3
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 5), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    a1.plot(t, d["vout"], lw=0.8, label="OUT")
    a1.plot(t, d["vref"], lw=0.8, label="VREF")
    a1.set_ylabel("V")
    a1.legend(loc="lower right")
    a1.set_title("Wake-up and 2 mVpp 1 kHz burst, whole circuit, extracted OTA core, tt\n(function bench; doc/plots.py)", fontsize=9)
    a2.plot(t, d["pd"], lw=0.8, label="PD")
    a2.plot(t, d["fs"], lw=0.8, label="FS (gt_seq)")
    a2.plot(t, d["fsg"], lw=0.8, label="switch gate (gt_ramp)")
    a2.plot(t, d["rdy"], lw=0.8, ls="--", label="READY")
    a2.set_ylabel("V")
    a2.set_xlabel("time (ms)")
    a2.legend(loc="center right", fontsize=7)
    for a in (a1, a2):
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=80)


def ac(dat, png):
    d = wavefile.read(dat, columns=["frequency", "gdb"])
    fig, a = plt.subplots(figsize=(7, 3.5))
    a.semilogx(d["frequency"], d["gdb"], lw=1)
    a.axhspan(39.5, 40.5, xmin=0, xmax=1, color="g", alpha=0.1)
    a.axvline(20, color="k", lw=0.5, ls=":")
    a.axvline(2e3, color="k", lw=0.5, ls=":")
    a.set_ylim(20, 45)
    a.set_xlabel("frequency (Hz)")
    a.set_ylabel("OUT / (ELP - ELN) (dB)")
    a.set_title("Differential gain, 2 pF load, electrodes through 10 kOhm, extracted OTA core, tt\n(ac bench; doc/plots.py)", fontsize=9)
    a.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(png, dpi=80)


def psrr(dat, png):
    names = ["a_diff", "a_vdd_out", "a_vdd_outref", "a_vss_out", "a_vss_outref", "a_cm_out", "a_cm_outref"]
    d = wavefile.read(dat, columns=["frequency"] + names)
    f = d["frequency"]
    fig, a = plt.subplots(figsize=(7, 3.5))
    for name, label in (("a_vdd_out", "VDD pin, OUT"), ("a_vdd_outref", "VDD pin, OUT - VREF"),
                        ("a_vss_out", "VSS pin, OUT"), ("a_vss_outref", "VSS pin, OUT - VREF"),
                        ("a_cm_out", "common mode, OUT")):
        a.semilogx(f, 20 * np.log10(d["a_diff"] / d[name]), lw=1, label=label)
    a.axhline(60, color="k", lw=0.5, ls=":")
    a.set_xlabel("frequency (Hz)")
    a.set_ylabel("input-referred rejection (dB)")
    a.set_title("Rejection of each pin and of common mode, against the macro's VSS, extracted OTA core, tt\n(psrr bench; doc/plots.py)", fontsize=9)
    a.legend(fontsize=7)
    a.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(png, dpi=80)


def main():
    kinds = {"function": function, "ac": ac, "psrr": psrr}
    if len(sys.argv) != 4 or sys.argv[1] not in kinds:
        sys.exit(__doc__)
    kinds[sys.argv[1]](Path(sys.argv[2]), Path(sys.argv[3]))
    print(f"wrote {sys.argv[3]}")


if __name__ == "__main__":
    main()
