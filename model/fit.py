"""Model fit: the Gull-Tail model (model/gt_amp.va) fitted at the running corner.

The command bench `model` of signoff/gulltail.toml. At the corner that signoff gives, it simulates
the two-channel macro on transistors through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the OTA core
extracted): model/blocks.sp (gain, supply gains, noise, fast-settle gain) and benches/thd.sp at
four amplitudes, both reading channel 1 (the model is one channel's).
It fits every parameter, compiles the model with OpenVAF and runs it in ngspice for the 100 Hz
gain, THD against amplitude and the integrated noise. Nothing is kept between runs.

Prints the parameters, gain_err_db (|model - transistors| at 100 Hz), a0_db and dr_db (the input
at 1% THD over the model's noise from 1 Hz to 1 kHz, both rms). Writes params.json and the model's
decks in $SIGNOFF_DIR. Exits non-zero when a simulation or a fit fails.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gulltail import fourier, modelfit, thd, wavefile   # noqa: E402

F_SIG = 100.0                 # Hz, the sine runs
T_START, T_END = 20e-3, 60e-3
THD_MVPP = (5.0, 10.0)        # transistor sine runs for the polynomial: 5 mVpp and twice it
RANGE_MVPP = 30.0             # one driven past both limits of OUT (+-1.5 V linear): the range
OD_OVER = 1.1                 # one whose linear peak is 1.1 times the nearer limit: the knee
SWEEP_MVPP = np.geomspace(2.0, 40.0, 30)
BAND = (0.1, 30e3)            # Hz, fit of the differential transfer
SUPPLY = (100.0, 100e3)       # Hz, fit of each supply gain
NOISE = (10.0, 2e3)           # Hz, fit of the noise density (flat gain)
ONE_PCT_DB = -40.0


class FitError(RuntimeError):
    """A simulation or a fit that did not give a result."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise FitError(f"${name} is not set: run through signoff (bench model)")
    return value


def ngspice(deck, folder, name):
    """Run one deck in folder; the log is folder/name.log. Fails on an error line."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        rc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                            stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
           or "simulation(s) aborted" in line or "doAnalyses" in line]
    if rc != 0 or bad:
        raise FitError(f"{path}: ngspice exit {rc}; " + "; ".join(bad[:3]))
    return text


def printed(text, name):
    m = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not m:
        raise FitError(f"ngspice printed no {name}")
    return float(m[-1])


def complex_table(path, until):
    data = wavefile.read(path, columns=["hr", "hi"], until=until)
    return data["frequency"], data["hr"] + 1j * data["hi"]


def point(f, h, f0, what):
    """h at the frequency f0, which the run must hold as one of its points."""
    i = int(np.argmin(abs(f - f0)))
    if abs(f[i] - f0) > 1e-6 * f0:
        raise FitError(f"{what}: no point at {f0:g} Hz")
    return h[i]


def window(f, h, lo, hi):
    keep = (f >= lo * (1 - 1e-9)) & (f <= hi * (1 + 1e-9))
    return f[keep], h[keep]


def harmonics3(t, y):
    n_per = fourier.whole_periods(T_START, t[-1], F_SIG)
    _, c = fourier.fit(t, y, F_SIG, t[-1] - n_per / F_SIG, n_per, 3)
    return c


def transistors(work, header, netlist):
    """Block runs on transistors at this corner: returns what the fit needs."""
    text = ngspice(transistor_deck((ROOT / "model/blocks.sp").read_text(), header, netlist),
                   work, "blocks")
    res = {"vref0": printed(text, "vref_v"), "vdd0": printed(text, "vdd_v")}
    res["diff"] = complex_table(work / "diff.dat", 1e6)
    res["vdd"] = complex_table(work / "vdd.dat", 1e6)
    res["vss"] = complex_table(work / "vss.dat", 1e6)
    res["fs"] = complex_table(work / "fs.dat", 1e3)
    nd = wavefile.read(work / "noise.dat", columns=["inoise_spectrum"], until=1e4)
    res["noise"] = (nd["frequency"], nd["inoise_spectrum"])
    res["sines"] = []
    thd_deck = (ROOT / "benches/thd.sp").read_text()
    g100 = abs(point(*res["diff"], F_SIG, "differential run"))
    for mvpp in THD_MVPP + (RANGE_MVPP, None):
        if mvpp is None:                             # the knee run, from the range run
            _, t, vout, _ = res["sines"][-1]
            keep = t >= T_START
            res["vlo"] = float(vout[keep].min()) - res["vref0"]
            res["vhi"] = float(vout[keep].max()) - res["vref0"]
            if not res["vlo"] < 0 < res["vhi"]:
                raise FitError(f"{RANGE_MVPP:g} mVpp run: no output range about VREF "
                               f"({res['vlo']:g} to {res['vhi']:g} V)")
            mvpp = round(OD_OVER * 2e3 * min(-res["vlo"], res["vhi"]) / g100, 3)
            res["od_mvpp"] = mvpp
        amp = f"{mvpp / 4:g}m"                       # each electrode: a quarter of the pp
        deck = thd_deck.replace("sin(0.9 1.25m 100)", f"sin(0.9 {amp} 100)")
        deck = deck.replace("sin(0.9 -1.25m 100)", f"sin(0.9 -{amp} 100)")
        if deck.count(f"{amp} 100)") != 2:
            raise FitError("benches/thd.sp: channel 1's 5 mVpp sources are not where the fit expects")
        name = f"thd_{mvpp:g}mvpp"
        folder = work / name
        folder.mkdir(exist_ok=True)
        ngspice(transistor_deck(deck, header, netlist), folder, name)
        d = wavefile.read(folder / "thd.dat", columns=["vout1", "vin1"], until=T_END)
        res["sines"].append((mvpp, d["time"], d["vout1"], d["vin1"]))
    return res


def transistor_deck(text, header, netlist):
    """A bench deck with the corner's models and cells, and $ROOT filled in."""
    body = text.splitlines()
    return "\n".join([body[0], f".include {header}", f".include {netlist}"]
                     + [line.replace("$ROOT", str(ROOT)) for line in body[1:]]) + "\n"


def fit(tr):
    p = {"vref0": tr["vref0"], "vdd0": tr["vdd0"]}
    p.update(modelfit.band(*window(*tr["diff"], *BAND)))
    for pin in ("vdd", "vss"):
        k = modelfit.supply(*window(*tr[pin], *SUPPLY))
        p[f"k{pin[1:]}0"], p[f"k{pin[1:]}hf"], p[f"fp{pin[1:]}"] = k["k0"], k["khf"], k["fp"]
    h_fs = abs(point(*tr["fs"], F_SIG, "fast-settle run"))
    if h_fs == 0:
        raise FitError("fast-settle run: no gain at 100 Hz")
    p["fhfs"] = p["a0"] * F_SIG / h_fs - p["fh"]
    p.update(modelfit.noise(*window(*tr["noise"], *NOISE)))
    runs = []
    for _, t, vout, _ in tr["sines"][:len(THD_MVPP)]:
        c = harmonics3(t, vout)
        runs.append((c[0], c[1], c[2]))
    p.update(modelfit.polynomial(runs))
    # output range: the extremes of OUT - VREF in the 30 mVpp run; the knee by least squares of
    # the knee run against the linear output a0 x, aligned to the output's fundamental
    p["vlo"], p["vhi"] = tr["vlo"], tr["vhi"]
    _, t, vout, vin = tr["sines"][-1]
    n_per = fourier.whole_periods(T_START, t[-1], F_SIG)
    w0 = t[-1] - n_per / F_SIG
    u = np.linspace(0, n_per / F_SIG, 64 * 9 * n_per, endpoint=False)
    out = np.interp(w0 + u, t, vout) - p["vref0"]
    _, c = fourier.fit(t, vout, F_SIG, w0, n_per, 1)
    _, cin = fourier.fit(t, vin, F_SIG, w0, n_per, 1)
    g100 = abs(modelfit.band_h(p, [F_SIG])[0])
    y = g100 * abs(cin[0]) * np.cos(2 * np.pi * F_SIG * u + np.angle(c[0]))
    y = y + p["a2"] * y ** 2 + p["a3"] * y ** 3
    p["vknee"], _ = modelfit.knee(y, out, p["vlo"], p["vhi"])      # the DC shift is not kept
    return p


MODEL_KEYS = ("a0", "fh", "flp", "qlp", "fhfs", "a2", "a3", "vlo", "vhi", "vknee", "vref0", "vdd0", "kdd0", "kddhf",
              "fpdd", "kss0", "ksshf", "fpss", "sw", "kf")


def model_card(p):
    return ".model gtm gt_amp " + " ".join(f"{k}={p[k]:.9g}" for k in MODEL_KEYS)


def thd_sweep(work, p, mvpp, t_start, t_end, name):
    """THD of OUT - VREF of the model at each differential amplitude (mVpp) at 100 Hz: one copy
    of the model a amplitude in one transient; THD over the whole periods from t_start."""
    lines = [f"* model: THD of gt_amp against amplitude, {len(mvpp)} copies at once, 100 Hz",
             model_card(p), f"Vdd vdd 0 {p['vdd0']:.9g}", "Vss vss 0 0", "Vfs fs 0 0"]
    for i, a in enumerate(np.asarray(mvpp) / 4e3):      # each electrode: a quarter of the pp
        lines += [f"Vp{i} elp{i} 0 sin(0.9 {a:.9g} 100)", f"Vn{i} eln{i} 0 sin(0.9 {-a:.9g} 100)",
                  f"N{i} elp{i} eln{i} out{i} vref{i} fs vdd vss gtm", f"C{i} out{i} 0 2p"]
    names = [f"vo{i}" for i in range(len(mvpp))]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "pre_osdi gt_amp.osdi", f"tran 10u {t_end:g} 0 5u"]
    lines += [f"let vo{i} = v(out{i}) - v(vref{i})" for i in range(len(mvpp))]
    lines += [f"wrdata {name}.dat {' '.join(names)}", ".endc", ".end"]
    ngspice("\n".join(lines) + "\n", work, name)
    d = wavefile.read(work / f"{name}.dat", columns=names, until=t_end)
    return np.array([thd.thd_db(d["time"], d[n], F_SIG, t_start) for n in names])


def model_runs(work, p):
    """The model in ngspice: 100 Hz gain, noise, THD against amplitude."""
    osdi = work / "gt_amp.osdi"
    r = subprocess.run(["openvaf", str(ROOT / "model/gt_amp.va"), "-o", str(osdi)],
                       capture_output=True, text=True)
    if r.returncode != 0 or not osdi.exists():
        raise FitError("openvaf: " + (r.stdout + r.stderr).strip()[-400:])
    vdd = p["vdd0"]
    small = f"""* model: gain and noise of gt_amp, electrodes through 2 x 10 kOhm, 2 pF on OUT
{model_card(p)}
Vdd vdd 0 {vdd:.9g}
Vss vss 0 0
Vp ep 0 dc 0.9 ac 0.5
Vn en 0 dc 0.9 ac 0.5 180
Rp ep elp 10k
Rn en eln 10k
Vfs fs 0 0
N1 elp eln out vref fs vdd vss gtm
Cl out 0 2p
.control
set num_threads=1
pre_osdi gt_amp.osdi
op
ac lin 1 100 100
let g100 = db(mag(v(out) - v(vref)))
print g100
alter vn ac = 0
alter vp ac = 1
noise v(out,vref) vp dec 20 1 1k
print inoise_total
.endc
.end
"""
    text = ngspice(small, work, "model_small")
    res = {"g100_db": printed(text, "g100"), "vn_rms": printed(text, "inoise_total")}
    res["sweep_mvpp"] = SWEEP_MVPP
    res["sweep_thd_db"] = thd_sweep(work, p, SWEEP_MVPP, T_START, T_END, "model_sweep")
    return res


def main():
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    work = Path(env("SIGNOFF_DIR"))
    tr = transistors(work, header, netlist)
    p = fit(tr)
    m = model_runs(work, p)

    g_tr = 20 * math.log10(abs(point(*tr["diff"], F_SIG, "differential run")))
    thd_tr = [thd.thd_db(t, v, F_SIG, T_START) for _, t, v, _ in tr["sines"]]
    thd_model = np.interp(np.log(THD_MVPP + (RANGE_MVPP, tr["od_mvpp"])), np.log(m["sweep_mvpp"]),
                          m["sweep_thd_db"])
    x1pct = modelfit.crossing(m["sweep_mvpp"], m["sweep_thd_db"], ONE_PCT_DB)
    x_rms = x1pct / 1e3 / (2 * math.sqrt(2))
    nf, nd = tr["noise"]
    keep = (nf >= 1) & (nf <= 1e3)
    vn_tr = math.sqrt(np.trapezoid(nd[keep] ** 2, nf[keep]))
    psrr = {}
    g_tr_1k = abs(point(*tr["diff"], 1e3, "differential run"))
    g_model_1k = abs(modelfit.band_h(p, [1e3])[0])
    for pin, pre in (("vdd", "dd"), ("vss", "ss")):
        k = {"k0": p[f"k{pre}0"], "khf": p[f"k{pre}hf"], "fp": p[f"fp{pre}"]}
        psrr[pin] = (20 * math.log10(g_tr_1k / abs(point(*tr[pin], 1e3, f"{pin} run"))),
                     20 * math.log10(g_model_1k / abs(modelfit.supply_h(k, [1e3])[0])))

    out = {
        "a0_db": 20 * math.log10(p["a0"]), "fh_hz": p["fh"], "flp_khz": p["flp"] / 1e3,
        "qlp": p["qlp"], "fhfs_mhz": p["fhfs"] / 1e6, "a2_per_v": p["a2"],
        "a3_per_v2": p["a3"], "vlo_v": p["vlo"], "vhi_v": p["vhi"], "vknee_mv": 1e3 * p["vknee"],
        "vref0_v": p["vref0"], "vdd0_v": p["vdd0"],
        "kdd0_db": 20 * math.log10(abs(p["kdd0"]) + 1e-30), "kddhf_db": 20 * math.log10(abs(p["kddhf"]) + 1e-30),
        "fpdd_khz": p["fpdd"] / 1e3,
        "kss0_db": 20 * math.log10(abs(p["kss0"]) + 1e-30), "ksshf_db": 20 * math.log10(abs(p["ksshf"]) + 1e-30),
        "fpss_khz": p["fpss"] / 1e3,
        "sw_nv_rthz": 1e9 * math.sqrt(p["sw"]), "fc_hz": p["kf"] / p["sw"] if p["sw"] > 0 else float("inf"),
        "gain_tr_100_db": g_tr, "gain_model_100_db": m["g100_db"],
        "gain_err_db": abs(m["g100_db"] - g_tr),
        "thd5_tr_db": thd_tr[0], "thd5_model_db": float(thd_model[0]),
        "thd10_tr_db": thd_tr[1], "thd10_model_db": float(thd_model[1]),
        "thd30_tr_db": thd_tr[2], "thd30_model_db": float(thd_model[2]),
        "od_mvpp": tr["od_mvpp"], "thd_od_tr_db": thd_tr[3], "thd_od_model_db": float(thd_model[3]),
        "psrr_vdd_1k_tr_db": psrr["vdd"][0], "psrr_vdd_1k_model_db": psrr["vdd"][1],
        "psrr_vss_1k_tr_db": psrr["vss"][0], "psrr_vss_1k_model_db": psrr["vss"][1],
        "vn_tr_uvrms": 1e6 * vn_tr, "vn_model_uvrms": 1e6 * m["vn_rms"],
        "vin_1pct_mvpp": x1pct,
        "dr_db": 20 * math.log10(x_rms / m["vn_rms"]),
    }
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    (work / "params.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER", ""), "params": p, "figures": out,
         "sweep_mvpp": list(m["sweep_mvpp"]), "sweep_thd_db": list(m["sweep_thd_db"])}, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (FitError, ValueError) as err:
        print(f"model fit failed: {err}", file=sys.stderr)
        sys.exit(1)
