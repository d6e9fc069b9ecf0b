"""Post script of the boost bench: the boost's time constant, the fade and what it leaves at OUT,
from boost.dat (the transient) and boost_tab.dat (the probe's conductance against its gate shift),
both written by benches/boost.sp. The BST pulses are found from the record itself."""
import os
from pathlib import Path

import numpy as np

from gulltail import wavefile

LOGIC = 0.9  # mid-supply threshold of the 1.8 V logic
CF = 200e-15  # the channel's feedback capacitor
F_SIG = 100.0  # the signal of B4..B7
T_SIG = 125e-3  # its start
G_FIT = (3.0, 300.0)  # the fade's T_f is fitted where the boost element is 3 to 300 main elements


def edges(t, v, rising):
    """Times at which v crosses LOGIC, rising or falling (linear interpolation)."""
    above = v > LOGIC
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        if bool(above[i + 1]) == rising:
            out.append(t[i] + (LOGIC - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    return np.array(out)


def at(t, v, when):
    return float(np.interp(when, t, v))


def window_mean(t, v, t0, t1):
    """Time-weighted mean of v over [t0, t1] (the steps are not uniform: dense at edges)."""
    m = (t >= t0) & (t <= t1)
    tm, vm = t[m], v[m]
    return float(np.sum(0.5 * (vm[1:] + vm[:-1]) * np.diff(tm)) / (tm[-1] - tm[0]))


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    d = wavefile.read(run / "boost.dat")
    t = d["time"]
    y = d["vout"] - d["vref"]
    rise = edges(t, d["bst"], True)
    fall = edges(t, d["bst"], False)
    act_fall = edges(t, d["act"], False)
    if len(rise) != 7 or len(fall) != 7:
        raise SystemExit(f"boost: {len(rise)} BST rises and {len(fall)} falls, not 7")
    # the end of each fade: the first fall of act after each fall of BST
    ends = []
    for k in range(7):
        later = act_fall[act_fall > fall[k]]
        nxt = rise[k + 1] if k < 6 else t[-1]
        if len(later) == 0 or later[0] > nxt:
            raise SystemExit(f"boost: the fade after BST pulse {k + 1} did not end before the next")
        ends.append(later[0])
    ends = np.array(ends)
    fade_end = 1e3 * (ends - fall)
    print(f"fade_end_ms = {fade_end.max():.3f}")
    print(f"fade_end_min_ms = {fade_end.min():.3f}")

    # tau_boost: B2, the step at 40.5 ms; decay of OUT - VREF to 1/e of its peak above the level
    # it settles to at the end of the boost
    t_step = 40.5e-3
    m = (t > t_step) & (t < fall[1])
    base = at(t, y, fall[1] - 20e-6)
    ys = y[m] - base
    k_pk = int(np.argmax(ys))
    pk = ys[k_pk]
    after = np.nonzero(ys[k_pk:] < pk / np.e)[0]
    if len(after) == 0:
        raise SystemExit("boost: OUT did not decay to 1/e of its step within B2")
    tm = t[m]
    j = k_pk + after[0]
    t_e = tm[j - 1] + (pk / np.e - ys[j - 1]) * (tm[j] - tm[j - 1]) / (ys[j] - ys[j - 1])
    print(f"step_peak_mv = {1e3 * pk:.2f}")
    print(f"tau_boost_ms = {1e3 * (t_e - tm[k_pk]):.4f}")

    # injection: B3 (quiet). OUT at the end of the boost (settled), before BST rose, after the fade
    y_on = window_mean(t, y, fall[2] - 0.2e-3, fall[2] - 0.02e-3)
    y_pre = window_mean(t, y, rise[2] - 1e-3, rise[2] - 0.05e-3)
    y_post = window_mean(t, y, ends[2] + 2e-3, ends[2] + 4e-3)
    print(f"inj_mv = {1e3 * (y_post - y_on):.4f}")
    print(f"inj_pre_mv = {1e3 * (y_post - y_pre):.4f}")

    # frozen offset: B4..B7. OUT - VREF = A sin + B cos + C over whole periods between the end of
    # the fade and the next boost (or the end): C, the offset the fade left
    frozen = []
    w = 2 * np.pi * F_SIG
    for k in range(3, 7):
        t0 = ends[k] + 1e-3
        t1 = rise[k + 1] - 0.1e-3 if k < 6 else t[-1]
        n_per = int(np.floor((t1 - t0) * F_SIG))
        if n_per < 1:
            raise SystemExit(f"boost: under one period between fade {k + 1}'s end and the next boost")
        t1 = t0 + n_per / F_SIG
        tt = np.linspace(t0, t1, 400 * n_per, endpoint=False)
        yy = np.interp(tt, t, y)
        basis = np.column_stack([np.sin(w * tt), np.cos(w * tt), np.ones_like(tt)])
        coef, *_ = np.linalg.lstsq(basis, yy, rcond=None)
        phase = (360.0 * F_SIG * (fall[k] - T_SIG)) % 360.0
        print(f"frozen_mv_ph{phase:03.0f} = {1e3 * coef[2]:.3f}")
        frozen.append(coef[2])
    print(f"frozen_mv = {1e3 * max(abs(f) for f in frozen):.3f}")

    # the block's currents: mean while boosting or fading (B1..B3, quiet), idle between
    ib = d["ibst"]
    on = [window_mean(t, ib, rise[k], ends[k]) for k in range(3)]
    print(f"i_bst_na = {1e9 * max(on):.3f}")
    print(f"i_boost_na = {1e9 * window_mean(t, ib, rise[2] + 0.5e-3, fall[2]):.3f}")
    print(f"i_idle_na = {1e9 * window_mean(t, ib, ends[2] + 5e-3, rise[3] - 1e-3):.4f}")
    # VREF: the block's mean current away from its edges (a DC load moves VREF by ~0.15 mV a nA),
    # and the charge it takes from VREF at each edge (BST rising, the end of the fade)
    iv = d["ivref"]
    wins = [(rise[k] + 0.5e-3, ends[k] - 0.5e-3) for k in range(3)]
    wins += [(ends[k] + 0.5e-3, rise[k + 1] - 0.5e-3) for k in range(3)]
    print(f"i_vref_pa = {1e12 * max(abs(window_mean(t, iv, a0, a1)) for a0, a1 in wins):.3f}")
    q = []
    for e in list(rise[:3]) + list(ends[:3]):
        m = (t > e - 0.2e-3) & (t < e + 0.5e-3)
        q.append(abs(float(np.sum(0.5 * (iv[m][1:] + iv[m][:-1]) * np.diff(t[m])))))
    print(f"q_vref_fc = {1e15 * max(q):.2f}")
    dv = []
    for e in list(rise[:3]) + list(ends[:3]):
        m = (t > e - 0.2e-3) & (t < e + 0.5e-3)
        dv.append(float(np.max(np.abs(d["vref"][m] - at(t, d["vref"], e - 0.2e-3)))))
    print(f"vref_kick_mv = {1e3 * max(dv):.3f}")

    # the fade's time constant: the probe's conductance table against gxa - VREF during B3's fade
    tab = np.loadtxt(run / "boost_tab.dat", skiprows=1)
    sh, gx, gm = tab[:, 0], tab[:, 1], tab[:, 2]
    ratio = gx / gm
    m = (t > fall[2]) & (t < ends[2])
    shift = d["gxa"][m] - d["vref"][m]
    lg = np.interp(shift, sh, np.log(ratio))
    sel = (lg > np.log(G_FIT[0])) & (lg < np.log(G_FIT[1]))
    if np.count_nonzero(sel) < 10:
        raise SystemExit("boost: the fade did not pass through the fitted range")
    slope = np.polyfit(t[m][sel], lg[sel], 1)[0]
    print(f"fade_ms = {-1e3 / slope:.3f}")
    lg_on = float(np.interp(at(t, d["gxa"] - d["vref"], fall[2] - 0.05e-3), sh, np.log(gx)))
    print(f"tau_boost_tab_ms = {1e3 * CF / np.exp(lg_on):.4f}")
    print(f"ratio_at_end = {np.exp(lg[-1]):.4g}")


if __name__ == "__main__":
    main()
