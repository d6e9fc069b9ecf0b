"""Post script of the restore bench: channel 1's fast restore after three held steps on ELP1, and
what it does to the shared reference and to channel 2, from restore.dat (written by the deck).
The steps are found on the record's own electrode voltage (+50, -50 and +300 mV about 0.9 V):
- restore_ms: the longest, over the three steps, from a step until OUT1 stays within 10 mV of
  VREF up to the next step (or the end); restore_ms_s1..s3 each step's, restores_s1..s3 the
  number of RS1 pulses that each step drew;
- restore_ref_mv: the larger of vref_shift_mv (VREF's largest change from just before the first
  step to the end) and out2_dev_mv (the same for OUT2 - VREF);
- ch2_restores: RS2 pulses after channel 2's READY first rose; ch2_ready_low_ms: how long READY2
  was low after that (both 0 when channel 1's restores leave channel 2 alone);
- ready_ms: READY1's first rise after enable; the first step must come after it.
A record that is missing, short or garbled, lacks a step, or whose wake had not ended before the
first step, is refused (exit 1)."""
import os
import sys
from pathlib import Path

import numpy as np

from gulltail import restore, settle, wavefile

COLUMNS = ["time", "out1", "out2", "vref", "vin1", "pd", "rs1", "rs2", "rdy1", "rdy2"]
T_END = 40e-3          # the deck's tran stop
LOGIC = 0.9            # mid-supply threshold of the 1.8 V logic
BAND = 10e-3           # OUT1 back within this of VREF
T_BEFORE = 2e-6        # "just before": 2 us before an edge's mid-point (1 us edges)
# mid-levels of the three edges of ELP1 - ELN1: 0 -> +50 mV, +50 -> 0 mV, 0 -> +300 mV
EDGES = ((25e-3, True), (25e-3, False), (150e-3, True))


def steps(t, vin):
    """Times of the three electrode edges, in order."""
    found, after = [], t[0]
    for level, rising in EDGES:
        keep = t >= after
        after = settle.edge_time(t[keep], vin[keep], level, rising)
        found.append(after)
    return found


def time_low(t, y, t0, t1):
    """Time (s) within [t0, t1] during which y is under LOGIC, on a 1 us grid."""
    grid = np.arange(t0, t1, 1e-6)
    return float(np.count_nonzero(np.interp(grid, t, y) < LOGIC)) * 1e-6


def figures(d):
    """{name: value} of a record {column: array}, in the units that the names carry."""
    t = d["time"]
    t_steps = steps(t, d["vin1"])
    t_enable = settle.edge_time(t, d["pd"], LOGIC, rising=False)
    t_ready = settle.edge_time(t, d["rdy1"], LOGIC, rising=True)
    if not t_ready < t_steps[0] - T_BEFORE:
        raise ValueError(f"READY1 rose at {t_ready * 1e3:.3f} ms, not before the first step "
                         f"at {t_steps[0] * 1e3:.3f} ms")
    out = {"ready_ms": 1e3 * (t_ready - t_enable)}
    err1 = d["out1"] - d["vref"]
    rs1 = restore.rising_edges(t, d["rs1"], LOGIC)
    ends = [t_next - T_BEFORE for t_next in t_steps[1:]] + [t[-1]]
    times = []
    for k, (t0, t1) in enumerate(zip(t_steps, ends), start=1):
        times.append(restore.restore_time(t, err1, t0, t1, BAND))
        out[f"restore_ms_s{k}"] = 1e3 * times[-1]
        out[f"restores_s{k}"] = int(np.count_nonzero((rs1 >= t0) & (rs1 < t1)))
    out["restore_ms"] = 1e3 * max(times)
    before = t_steps[0] - T_BEFORE
    ch2 = d["out2"] - d["vref"]
    vref_shift = settle.max_error(t, d["vref"], np.interp(before, t, d["vref"]), before, t[-1])
    out2_dev = settle.max_error(t, ch2, np.interp(before, t, ch2), before, t[-1])
    out["vref_shift_mv"] = 1e3 * vref_shift
    out["out2_dev_mv"] = 1e3 * out2_dev
    out["restore_ref_mv"] = 1e3 * max(vref_shift, out2_dev)
    t_ready2 = settle.edge_time(t, d["rdy2"], LOGIC, rising=True)
    rs2 = restore.rising_edges(t, d["rs2"], LOGIC)
    out["ch2_restores"] = int(np.count_nonzero(rs2 > t_ready2))
    out["ch2_ready_low_ms"] = 1e3 * time_low(t, d["rdy2"], t_ready2 + T_BEFORE, t[-1])
    return out


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "restore.dat"
    try:
        data = wavefile.read(path, columns=COLUMNS, until=T_END)
        out = figures(data)
    except ValueError as err:      # WaveError is a ValueError
        sys.exit(f"restore: {err}")
    for name, value in out.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
