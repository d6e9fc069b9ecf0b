"""Long model runs: THD against amplitude, the wake-up with a live input, the long noise record.

Each runs the model (model/gt_amp.va, compiled by model/fit.py) with the parameters that one
fresh fit wrote (params.json in the fit's run folder), in ngspice, and prints its figures as
"name = number". Records too long for CI; `make model-long` runs them at every corner.

    python3 model/long.py thd   PARAMS.json OUTDIR
    python3 model/long.py wake  PARAMS.json OUTDIR
    python3 model/long.py noise PARAMS.json OUTDIR
"""

import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

from gulltail import modelfit, thd, wavefile   # noqa: E402
import fit                                     # noqa: E402

F_SIG = 100.0
THD_MVPP = np.geomspace(1.0, 40.0, 41)
WAKE_MVPP = 5.0               # the live input: 5 mVpp, 100 Hz
WAKE_T_REL = 1e-3             # s, FS starts to fall (after the wake-up with FS = 1)
WAKE_RAMP = 280e-6            # s, FS falls over the gate ramp's time
WAKE_PHASES = 8               # release instants spread over one period of the input
WAKE_END = 4.0                # s
WAKE_LIMIT = 10e-3            # V, OUT's offset from VREF
NOISE_FS = 8192.0             # Hz, sample rate of the noise record
NOISE_T = 64.0                # s
NOISE_SEED = 7                # numpy default_rng seed of the record
NOISE_BAND = (1.0, 1e3)       # Hz


def load(path):
    d = json.loads(Path(path).read_text())
    osdi = Path(path).parent / "gt_amp.osdi"
    if not osdi.exists():
        raise fit.FitError(f"{osdi}: no compiled model beside the parameters")
    return d["corner"], d["params"], osdi


def setup(params_path, outdir):
    corner, p, osdi = load(params_path)
    out = Path(outdir)
    out.mkdir(parents=True, exist_ok=True)
    shutil.copy(osdi, out / "gt_amp.osdi")
    return corner, p, out


def run_thd(params_path, outdir):
    """THD of OUT - VREF against the differential input amplitude, 100 Hz."""
    corner, p, out = setup(params_path, outdir)
    thd_db = fit.thd_sweep(out, p, THD_MVPP, 40e-3, 0.1, "thd_sweep")
    x1 = modelfit.crossing(THD_MVPP, thd_db, -40.0)
    table = out / "thd_amplitude.csv"
    table.write_text("vin_mvpp,thd_db\n" + "".join(f"{a:.4g},{t:.2f}\n"
                                                    for a, t in zip(THD_MVPP, thd_db)))
    print(f"corner = {corner}")
    print(f"thd_5mvpp_db = {np.interp(math.log(5), np.log(THD_MVPP), thd_db):.2f}")
    print(f"vin_1pct_mvpp = {x1:.3f}")
    print(f"vout_1pct_vpk = {x1 / 2e3 * p['a0']:.3f}")


def run_wake(params_path, outdir):
    """Wake-up with the 5 mVpp, 100 Hz input present: FS falls at WAKE_PHASES instants over one
    period; OUT's offset from VREF is OUT - VREF averaged over each period of the input."""
    corner, p, out = setup(params_path, outdir)
    vdd = p["vdd0"]
    lines = [f"* model: wake-up with a live 5 mVpp 100 Hz input, {corner}", fit.model_card(p),
             f"Vdd vdd 0 {vdd:.9g}", "Vss vss 0 0"]
    a = WAKE_MVPP / 4e3
    lines += [f"Vp elp 0 sin(0.9 {a:.9g} 100)", f"Vn eln 0 sin(0.9 {-a:.9g} 100)"]
    names, t_rel = [], []
    for i in range(WAKE_PHASES):
        t0 = WAKE_T_REL + i / (WAKE_PHASES * F_SIG)
        t_rel.append(t0)
        lines += [f"Vfs{i} fs{i} 0 pwl(0 {vdd:.9g} {t0:.9g} {vdd:.9g} {t0 + WAKE_RAMP:.9g} 0)",
                  f"N{i} elp eln out{i} vref{i} fs{i} vdd vss gtm", f"C{i} out{i} 0 2p"]
        names.append(f"vo{i}")
    # the step is capped at 5 us until the last release has ended: the high-pass corner moves by
    # decades within each FS ramp, and a coarse step through it leaves a false offset at OUT.
    # Breakpoints from a pulse train in a loop of its own: an edge every 5 us, then 20 us steps
    t_cap = t_rel[-1] + WAKE_RAMP + 0.2e-3
    lines += [f"Vbp bp 0 pulse(0 1 0 5u 5u 5u 20u {math.ceil(t_cap / 20e-6)})", "Rbp bp 0 1k"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "pre_osdi gt_amp.osdi", f"tran 20u {WAKE_END:g} 0 20u"]
    lines += [f"let vo{i} = v(out{i}) - v(vref{i})" for i in range(WAKE_PHASES)]
    lines += [f"wrdata wake.dat {' '.join(names)}", ".endc", ".end"]
    fit.ngspice("\n".join(lines) + "\n", out, "wake")
    d = wavefile.read(out / "wake.dat", columns=names, until=WAKE_END)
    t = d["time"]
    grid = np.arange(0, WAKE_END, 1e-4)
    per = int(round(1 / F_SIG / 1e-4))
    worst_t, worst_i = 0.0, 0
    rows = []
    for i, n in enumerate(names):
        v = np.interp(grid, t, d[n])
        offset = np.convolve(v, np.ones(per) / per, mode="valid")   # mean over one period
        tc = grid[per - 1:] - (per - 1) * 1e-4 / 2                 # centre of each window
        after = tc >= t_rel[i] + WAKE_RAMP
        ts = modelfit.settled_after(tc[after], offset[after], WAKE_LIMIT) - t_rel[i]
        excursion = v[grid >= t_rel[i]]
        rows.append((i, ts, excursion.min(), excursion.max()))
        if ts > worst_t:
            worst_t, worst_i = ts, i
    (out / "wake.csv").write_text("phase,t_settle_s,vmin_v,vmax_v\n" + "".join(
        f"{i},{ts:.4f},{lo:.4f},{hi:.4f}\n" for i, ts, lo, hi in rows))
    vmin = min(r[2] for r in rows)
    vmax = max(r[3] for r in rows)
    print(f"corner = {corner}")
    print(f"wake_settle_s = {worst_t:.4f}")
    print(f"wake_worst_phase = {worst_i}")
    print(f"wake_vmin_v = {vmin:.4f}")
    print(f"wake_vmax_v = {vmax:.4f}")
    print(f"range_vlo_v = {p['vlo']:.4f}")
    print(f"range_vhi_v = {p['vhi']:.4f}")
    print(f"wake_inside_range = {int(vmin > p['vlo'] and vmax < p['vhi'])}")
    np.savez(out / "wake_worst.npz", t=t, v=d[names[worst_i]], t_rel=t_rel[worst_i], corner=corner)


def run_noise(params_path, outdir):
    """A long input noise record with the fitted spectrum (sw + kf/f), seeded, through the model;
    OUT - VREF over its gain gives the input-referred rms from 1 Hz to 1 kHz and the largest
    peak-to-peak in any one second, against the .noise integral of the same parameters."""
    corner, p, out = setup(params_path, outdir)
    n = int(NOISE_T * NOISE_FS)
    rng = np.random.default_rng(NOISE_SEED)
    spec = np.fft.rfft(rng.standard_normal(n))
    f = np.fft.rfftfreq(n, 1 / NOISE_FS)
    shape = np.zeros_like(f)
    shape[1:] = np.sqrt((p["sw"] + p["kf"] / f[1:]) * NOISE_FS / 2)
    vn = np.fft.irfft(spec * shape, n)
    t = np.arange(n) / NOISE_FS
    pwl = out / "vn.pwl"
    pwl.write_text("".join(f"{a:.9g} {b:.9g}\n" for a, b in zip(t, vn)))
    deck = f"""* model: long input noise record, {corner}
{fit.model_card(p)}
Vdd vdd 0 {p['vdd0']:.9g}
Vss vss 0 0
Vfs fs 0 0
Ap %v([elp]) vnfile
.model vnfile filesource(file="vn.pwl" amploffset=[0.9] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)
Vn eln 0 0.9
N1 elp eln out vref fs vdd vss gtm
Cl out 0 2p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
pre_osdi gt_amp.osdi
tran {1 / NOISE_FS:.9g} {(n - 2) / NOISE_FS:.9g} 0 {1 / NOISE_FS:.9g}
let vo = v(out) - v(vref)
linearize vo
wrdata noise_rec.dat vo
.endc
.end
"""
    fit.ngspice(deck, out, "noise_rec")
    d = wavefile.read(out / "noise_rec.dat", columns=["vo"], until=(n - 2) / NOISE_FS)
    vo = np.interp(t, d["time"], d["vo"]) / p["a0"]
    keep = (t >= 2.0) & (t <= NOISE_T - 2.0)          # past the high-pass's start; the file's end
    x = vo[keep] - vo[keep].mean()
    spec = np.fft.rfft(x)
    fx = np.fft.rfftfreq(x.size, 1 / NOISE_FS)
    band = (fx >= NOISE_BAND[0]) & (fx <= NOISE_BAND[1])
    filt = np.fft.irfft(np.where(band, spec, 0), x.size)
    rms = float(np.sqrt(np.mean(filt ** 2)))
    sec = int(NOISE_FS)
    pp = max(np.ptp(filt[i:i + sec]) for i in range(0, filt.size - sec + 1, sec))
    print(f"corner = {corner}")
    print(f"noise_record_s = {x.size / NOISE_FS:.1f}")
    print(f"vn_record_uvrms = {1e6 * rms:.3f}")
    print(f"vn_params_uvrms = {1e6 * modelfit.noise_rms(p, *NOISE_BAND):.3f}")
    print(f"vn_pp_1s_max_uv = {1e6 * pp:.2f}")


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("thd", "wake", "noise"):
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    {"thd": run_thd, "wake": run_wake, "noise": run_noise}[sys.argv[1]](sys.argv[2], sys.argv[3])


if __name__ == "__main__":
    try:
        main()
    except (fit.FitError, ValueError) as err:
        print(f"long model run failed: {err}", file=sys.stderr)
        sys.exit(1)
