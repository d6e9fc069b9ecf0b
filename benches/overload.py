"""Post script of the overload bench: what channel 1 at either rail, and a lead-on step on one of
its electrodes, do to the shared reference and to channel 2, from overload.dat (written by the
deck). The steps are found on the record's own electrode voltages, not on the deck's times:
- vref_shift_mv: the largest |VREF - VREF just before the step| over each 10 ms hold, the larger
  of the two signs (vref_shift_pos_mv, vref_shift_neg_mv); out2_shift_mv likewise for OUT2 - VREF;
- out1_pos_v, out1_neg_v: OUT1's least (positive hold) and greatest (negative hold) level from
  0.1 ms into each hold until just before its return; out1_rail_pos_ms, out1_rail_neg_ms: how
  long in each hold OUT1 stood 0.5 V or more beyond VREF on the side of its step (railed);
- out1_pre_neg_v, vref_pre_drift_mv: OUT1 just before the negative step (whether the positive
  hold left channel 1 away from VREF), and VREF there less VREF just before the positive step;
- vref_leadon_mv: VREF's largest excursion from its value just before the lead-on step;
- ch2_recovery_ms: from the lead-on step until OUT2 - VREF is back within 1 mV (10 uV at its
  input) of its value before the step, and stays there to the end of the record; ch2_end_mv is
  its distance from that value at the end, and ch2_recovered is 0 (with no ch2_recovery_ms) when
  that is more than 1 mV;
- t_release_us, ramp_end_us: FS's fall after PD's, and the end of the switches' gate ramp.
A record that is missing, short or garbled, lacks one of the five steps, or whose wake-up had not
ended before the first step, is refused (exit 1)."""
import os
import sys
from pathlib import Path

import numpy as np

from gulltail import settle, wavefile

COLUMNS = ["time", "out1", "out2", "vref", "vin1", "elp1", "fsg", "fs", "pd"]
T_END = 45e-3          # the deck's tran stop
LOGIC = 0.9            # mid-supply threshold of the 1.8 V logic
V_STEP = 10e-3         # mid-level of the +-20 mV differential edges
V_LEAD = 0.9           # mid-level of ELP1's 0.3 -> 1.5 V lead-on edge
HOLD = 10e-3           # each hold, from edge to edge
HOLD_TOL = 10e-6
T_BEFORE = 2e-6        # "just before": 2 us before an edge's mid-point (1 us edges)
T_SLEW = 0.1e-3        # OUT1 has reached its rail this long after the edge
RAIL = 0.5             # OUT1 at least this far from VREF counts as railed
BAND = 1e-3            # channel 2's recovery band at OUT2 - VREF
RAMP_END = 0.95        # the ramp has ended when fsg reaches this share of its final level


def edge_after(t, y, level, rising, after):
    """First crossing of level by y after time `after` (settle.edge_time on the rest)."""
    keep = t >= after
    return settle.edge_time(t[keep], y[keep], level, rising)


def value_at(t, y, when):
    """y at time `when`, linearly interpolated; fails outside the record."""
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"{when:g} s lies outside the record [{t[0]:g}, {t[-1]:g}]")
    return float(np.interp(when, t, y))


def extreme(t, y, t0, t1, least):
    """Least (or greatest) of y over [t0, t1], the ends interpolated."""
    inside = y[(t >= t0) & (t <= t1)]
    ends = np.interp([t0, t1], t, y)
    both = np.concatenate([inside, ends])
    return float(np.min(both) if least else np.max(both))


def edges(t, d):
    """Times of the five electrode edges: +step, its return, -step, its return, lead-on."""
    t_pos = edge_after(t, d["vin1"], V_STEP, True, t[0])
    t_pos_back = edge_after(t, d["vin1"], V_STEP, False, t_pos)
    t_neg = edge_after(t, d["vin1"], -V_STEP, False, t_pos_back)
    t_neg_back = edge_after(t, d["vin1"], -V_STEP, True, t_neg)
    t_lead = edge_after(t, d["elp1"], V_LEAD, True, t_neg_back)
    for name, span in (("positive", t_pos_back - t_pos), ("negative", t_neg_back - t_neg)):
        if abs(span - HOLD) > HOLD_TOL:
            raise ValueError(f"the {name} hold lasts {span * 1e3:.4f} ms, not {HOLD * 1e3:g} ms")
    return t_pos, t_pos_back, t_neg, t_neg_back, t_lead


def rail_time(t, out1, vref, t0, t1, sign):
    """Time (s) within [t0, t1] during which sign * (OUT1 - VREF) >= RAIL, on a 1 us grid."""
    grid = np.arange(t0, t1, 1e-6)
    far = sign * (np.interp(grid, t, out1) - np.interp(grid, t, vref)) >= RAIL
    return float(np.count_nonzero(far)) * 1e-6


def hold(t, d, t_on, t_off, sign):
    """Figures of one hold: VREF's and OUT2 - VREF's largest change from just before the step
    (V), OUT1's level nearest VREF once it has slewed (V) and the time OUT1 spent railed (s)."""
    before = t_on - T_BEFORE
    ch2 = d["out2"] - d["vref"]
    vref_shift = settle.max_error(t, d["vref"], value_at(t, d["vref"], before), t_on, t_off)
    out2_shift = settle.max_error(t, ch2, value_at(t, ch2, before), t_on, t_off)
    out1 = extreme(t, d["out1"], t_on + T_SLEW, t_off - T_BEFORE, least=sign > 0)
    railed = rail_time(t, d["out1"], d["vref"], t_on, t_off, sign)
    return vref_shift, out2_shift, out1, railed


def wake(t, d, t_first):
    """Release time after enable and the end of the gate ramp (s): fsg at RAMP_END of its level
    at the end of the record; fails unless the ramp ended before t_first, the first step."""
    t_enable = settle.edge_time(t, d["pd"], LOGIC, rising=False)
    t_release = edge_after(t, d["fs"], LOGIC, False, t_enable)
    if not t_release < t_enable + 1e-3:
        raise ValueError(f"FS fell at {t_release * 1e6:.1f} us, enable at {t_enable * 1e6:.1f} us")
    g_final = d["fsg"][-1]
    t_ramp = edge_after(t, d["fsg"], RAMP_END * g_final, True, t_release)
    if not t_ramp < t_first - T_BEFORE:
        raise ValueError(f"the gate ramp ended at {t_ramp * 1e3:.3f} ms, not before the first "
                         f"step at {t_first * 1e3:.3f} ms")
    return t_release - t_enable, t_ramp


def figures(d):
    """{name: value} of a record {column: array}, in the units that the names carry."""
    t = d["time"]
    t_pos, t_pos_back, t_neg, t_neg_back, t_lead = edges(t, d)
    t_release, t_ramp = wake(t, d, t_pos)
    pos = hold(t, d, t_pos, t_pos_back, +1)
    neg = hold(t, d, t_neg, t_neg_back, -1)
    ch2 = d["out2"] - d["vref"]
    before = t_lead - T_BEFORE
    vref_lead = settle.max_error(t, d["vref"], value_at(t, d["vref"], before), t_lead, t[-1])
    ch2_before = value_at(t, ch2, before)
    ch2_end = ch2[-1] - ch2_before
    out = {
        "t_release_us": 1e6 * t_release,
        "ramp_end_us": 1e6 * t_ramp,
        "out1_pos_v": pos[2],
        "out1_neg_v": neg[2],
        "out1_rail_pos_ms": 1e3 * pos[3],
        "out1_rail_neg_ms": 1e3 * neg[3],
        "out1_pre_neg_v": value_at(t, d["out1"], t_neg - T_BEFORE),
        "vref_pre_drift_mv": 1e3 * (value_at(t, d["vref"], t_neg - T_BEFORE)
                                    - value_at(t, d["vref"], t_pos - T_BEFORE)),
        "vref_shift_pos_mv": 1e3 * pos[0],
        "vref_shift_neg_mv": 1e3 * neg[0],
        "vref_shift_mv": 1e3 * max(pos[0], neg[0]),
        "out2_shift_pos_mv": 1e3 * pos[1],
        "out2_shift_neg_mv": 1e3 * neg[1],
        "out2_shift_mv": 1e3 * max(pos[1], neg[1]),
        "vref_leadon_mv": 1e3 * vref_lead,
        "ch2_end_mv": 1e3 * ch2_end,
        "ch2_recovered": int(abs(ch2_end) <= BAND),
    }
    if out["ch2_recovered"]:
        out["ch2_recovery_ms"] = 1e3 * settle.settling_time(t, ch2, ch2_before, BAND, t_lead)
    return out


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "overload.dat"
    try:
        data = wavefile.read(path, columns=COLUMNS, until=T_END)
        out = figures(data)
    except ValueError as err:      # WaveError is a ValueError
        sys.exit(f"overload: {err}")
    for name, value in out.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
