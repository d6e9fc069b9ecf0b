"""Post script of the ovr bench: the window comparator's edges, speed and false flags, the restore
follower's accuracy, settling and loop margins, and gt_ovr's current, from what benches/ovr.sp
wrote. Times are the deck's schedule (its header)."""
import os
from pathlib import Path

import numpy as np

from gulltail import loop, wavefile

END = 10.5e-3
# schedule of the deck, in seconds
PD_WIN = (60e-6, 95e-6)             # power-down
WAKE_AT = 550e-6                    # 450 us after PD falls
CMP_WIN = (1.05e-3, 1.10e-3)        # awake, OUT at 7/18 vdd
HI_UP, HI_DOWN = (1.11e-3, 2.11e-3), (2.11e-3, 3.11e-3)
LO_DOWN, LO_UP = (3.13e-3, 4.13e-3), (4.13e-3, 5.13e-3)
STEP_HI, STEP_LO = 5.301e-3, 5.401e-3
RAIL_HI_END, RAIL_LO_END = 5.55e-3, 5.65e-3
SINE_WIN = (5.7e-3, 7.7e-3)
CMP_ALL = (1.05e-3, 7.7e-3)
RESTORES = {"p300": 7.85e-3, "m300": 8.75e-3, "leadon": 9.65e-3}
HOLD = 244e-6
SETTLE_MV = 10.0


def crossings(t, y, level, t0, t1, direction):
    """Times in [t0, t1] where y crosses level (direction +1 rising, -1 falling), interpolated."""
    m = (t >= t0) & (t <= t1)
    tt, yy = t[m], y[m] - level
    s = np.sign(yy)
    idx = np.nonzero((s[:-1] * direction < 0) & (s[1:] * direction > 0))[0]
    return [tt[i] - yy[i] * (tt[i + 1] - tt[i]) / (yy[i + 1] - yy[i]) for i in idx]


def mean(t, y, t0, t1):
    m = (t >= t0) & (t <= t1)
    return float(np.trapezoid(y[m], t[m]) / (t[m][-1] - t[m][0]))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    w = wavefile.read(folder / "ovr_tran.dat", until=END)
    t = w["time"]
    out, vref, ovr, inp, rr = w["vout"], w["vref"], w["vovr"], w["vinp"], w["vrr"]
    idd = w["iovr"]
    half = vdd / 2
    edge = 4 / 18 * vdd

    def at(y, tx):
        return float(np.interp(tx, t, y))

    # ---- current
    i_pd = mean(t, idd, *PD_WIN)
    i_on = mean(t, idd, *CMP_WIN)
    print(f"i_ovr_pd_na = {i_pd * 1e9:.4f}")
    print(f"i_ovr_na = {i_on * 1e9:.2f}")

    # ---- edges: OUT - VREF where ovr rises (leaving the window) and falls (entering it)
    trips = {}
    for name, win, direction in (("hi", HI_UP, 1), ("hi_back", HI_DOWN, -1),
                                 ("lo", LO_DOWN, 1), ("lo_back", LO_UP, -1)):
        ts = crossings(t, ovr, half, *win, direction)
        if len(ts) != 1:
            raise SystemExit(f"ovr: {len(ts)} crossings of ovr in the {name} sweep, expected 1")
        trips[name] = (at(out, ts[0]) - at(vref, ts[0])) * 1e3
    print(f"ovr_hi_mv = {trips['hi']:.2f}")
    print(f"ovr_lo_mv = {trips['lo']:.2f}")
    print(f"ovr_hys_hi_mv = {trips['hi'] - trips['hi_back']:.2f}")
    print(f"ovr_hys_lo_mv = {trips['lo_back'] - trips['lo']:.2f}")
    err = max(abs(trips["hi"]) - edge * 1e3, abs(trips["hi_back"]) - edge * 1e3,
              abs(trips["lo"]) - edge * 1e3, abs(trips["lo_back"]) - edge * 1e3, key=abs)
    print(f"ovr_edge_mv = {edge * 1e3:.1f}")
    print(f"ovr_edge_err_mv = {abs(err):.2f}")

    # ---- response to 50 mV past each edge
    t_resp = []
    for name, t0 in (("hi", STEP_HI), ("lo", STEP_LO)):
        ts = crossings(t, ovr, half, t0 - 1e-6, t0 + 49e-6, 1)
        t_resp.append(((ts[0] - t0) * 1e6) if ts else 99)
        print(f"t_ovr_{name}_us = {t_resp[-1]:.2f}")
    print(f"t_ovr_us = {max(t_resp):.2f}")

    # ---- railed OUT (vdd - 0.45 V) and OUT at 0 V caught
    rail_ok = int(at(ovr, RAIL_HI_END - 1e-6) > 0.9 * vdd and at(ovr, RAIL_LO_END - 1e-6) > 0.9 * vdd)
    print(f"ovr_rail_caught = {rail_ok}")

    # ---- false flags: rising edges of ovr with OUT inside the window by 20 mV or more, over the
    # comparator's part of the run (the sweeps, steps and 6 mVpp); and the 6 mVpp sine alone
    rises = crossings(t, ovr, half, *CMP_ALL, 1)
    inside = [tx for tx in rises if abs(at(out, tx) - at(vref, tx)) < edge - 0.020]
    print(f"ovr_glitches = {len(inside)}")
    m = (t >= SINE_WIN[0]) & (t <= SINE_WIN[1])
    print(f"ovr_6mvpp_max_v = {ovr[m].max():.4f}")
    print(f"out_6mvpp_margin_mv = {(edge - np.abs(out[m] - vref[m]).max()) * 1e3:.1f}")

    # ---- VREF moved by the comparator's flips (each flip +-20 us against 5 us before it)
    flips = crossings(t, ovr, half, *CMP_ALL, 1) + crossings(t, ovr, half, *CMP_ALL, -1)
    kick = 0.0
    for tx in flips:
        m = (t >= tx - 20e-6) & (t <= tx + 20e-6)
        kick = max(kick, float(np.abs(vref[m] - at(vref, tx - 25e-6)).max()))
    print(f"vref_kick_uv = {kick * 1e6:.2f}")
    # the charge gt_ovr's vref pin takes at each flip (from 5 us before to 20 us after)
    ivr = w["ivr"]
    q = max((abs(float(np.trapezoid(ivr[(t >= tx - 5e-6) & (t <= tx + 20e-6)], t[(t >= tx - 5e-6) & (t <= tx + 20e-6)])))
             for tx in flips), default=0.0)
    qpk = 0.0
    for tx in flips:
        m = (t >= tx - 5e-6) & (t <= tx + 20e-6)
        qq = np.concatenate(([0.0], np.cumsum(np.diff(t[m]) * (ivr[m][1:] + ivr[m][:-1]) / 2)))
        qpk = max(qpk, float(np.abs(qq).max()))
    print(f"vref_pin_q_fc = {q * 1e15:.4f}")
    print(f"vref_pin_qpk_fc = {qpk * 1e15:.4f}")

    # ---- the wake: INP from 0 V (power-down) while VREF rises
    print(f"wake_err_mv = {abs(at(inp, WAKE_AT) - at(vref, WAKE_AT)) * 1e3:.3f}")

    # ---- restores: settling of INP to VREF, the follower's offset at the hold's end, VREF moved
    settle, rr_err, vref_move = [], [], []
    for name, t0 in RESTORES.items():
        t1 = t0 + HOLD
        m = (t >= t0) & (t <= t1)
        bad = np.nonzero(np.abs(inp[m] - vref[m]) * 1e3 >= SETTLE_MV)[0]
        ts = (t[m][bad[-1] + 1] - t0) if len(bad) and bad[-1] + 1 < m.sum() else (0.0 if not len(bad) else HOLD)
        settle.append(ts * 1e6)
        rr_err.append(abs(at(rr, t1 - 1e-6) - at(vref, t1 - 1e-6)) * 1e3)
        mv = (t >= t0) & (t <= t1 + 300e-6)
        vref_move.append(float(np.abs(vref[mv] - at(vref, t0 - 2e-6)).max()) * 1e3)
        print(f"rr_settle_{name}_us = {settle[-1]:.1f}")
        print(f"inp_err_{name}_mv = {abs(at(inp, t1 - 1e-6) - at(vref, t1 - 1e-6)) * 1e3:.3f}")
        print(f"vref_restore_{name}_mv = {vref_move[-1]:.3f}")
    print(f"rr_settle_us = {max(settle):.1f}")
    print(f"rr_err_mv = {max(rr_err):.3f}")

    # ---- rr in power-down (the follower off): held at vss, no junction forward-biased
    off = w["vpd"] > 0.9 * vdd
    print(f"rr_off_max_mv = {rr[off].max() * 1e3:.2f}")

    # ---- loop gain of the follower: switch closed onto INP, switch open
    pms = []
    for name in ("closed", "open"):
        data = wavefile.read(folder / f"ovr_loop_{name}.dat", columns=["frequency", "t_re", "t_im"],
                             until=1e8)
        pm, gm = loop.margins(data["frequency"], data["t_re"] + 1j * data["t_im"])
        for f, mg in pm:
            print(f"loop {name}: unity crossing at {f:.4g} Hz, phase margin {mg:.1f} deg")
        pms.append(min(mg for _, mg in pm))
        print(f"pm_rr_{name}_deg = {pms[-1]:.2f}")
        print(f"gm_rr_{name}_db = {min(g for _, g in gm) if gm else 99:.2f}")
        print(f"ugf_rr_{name}_khz = {pm[0][0] / 1e3:.2f}")
    print(f"pm_rr_deg = {min(pms):.2f}")


if __name__ == "__main__":
    main()
