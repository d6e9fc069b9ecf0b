"""Post script of the restore_live bench: channel 1's fast restore after a +50 mV step held on ELP1
with a 5 mVpp 100 Hz input present, from restore_live.dat (written by the deck):
- restore_live_ms: from the step until OUT1 - VREF stays within 10 mV of 100 times the input
  (ELP1 - ELN1 less the held step) to the end of the record; live_settled = 1. Where the error is
  still outside the band at the end, restore_live_ms is the record's span after the step (a lower
  bound), live_settled = 0 and end_err_mv the error at the end;
- pre_err_mv: the largest |OUT1 - VREF - 100 x input| over the 5 ms before the step (how closely
  the channel tracks its input before it is disturbed);
- restores: the RS1 pulses that the step drew; ready_ms: READY1's first rise after enable.
A record that is missing, short or garbled, has no step, or whose wake had not ended before the
sine began, is refused (exit 1)."""
import os
import sys
from pathlib import Path

import numpy as np

from gulltail import restore, settle, wavefile

COLUMNS = ["time", "out1", "vref", "vin1", "vstep", "pd", "rs1", "rdy1"]
T_END = 60e-3          # the deck's tran stop
T_SINE = 10e-3         # the sine's start
GAIN = 100.0
LOGIC = 0.9
BAND = 10e-3
PRE = 5e-3             # the span before the step for pre_err_mv
T_BEFORE = 2e-6


def figures(d):
    t = d["time"]
    v0 = d["vstep"][0]
    t_step = settle.edge_time(t, d["vstep"], v0 + 25e-3, rising=True)
    t_enable = settle.edge_time(t, d["pd"], LOGIC, rising=False)
    t_ready = settle.edge_time(t, d["rdy1"], LOGIC, rising=True)
    if not t_ready < T_SINE:
        raise ValueError(f"READY1 rose at {t_ready * 1e3:.3f} ms, after the sine began")
    err = d["out1"] - d["vref"] - GAIN * (d["vin1"] - (d["vstep"] - v0))
    before = t_step - T_BEFORE
    pre = settle.max_error(t, err, 0.0, before - PRE, before)
    settled = abs(err[-1]) <= BAND
    live = restore.restore_time(t, err, t_step, t[-1], BAND) if settled else t[-1] - t_step
    rs1 = restore.rising_edges(t, d["rs1"], LOGIC)
    return {
        "ready_ms": 1e3 * (t_ready - t_enable),
        "pre_err_mv": 1e3 * pre,
        "restores": int(np.count_nonzero(rs1 > t_step)),
        "live_settled": int(settled),
        "end_err_mv": 1e3 * float(err[-1]),
        "restore_live_ms": 1e3 * live,
    }


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "restore_live.dat"
    try:
        data = wavefile.read(path, columns=COLUMNS, until=T_END)
        out = figures(data)
    except ValueError as err:      # WaveError is a ValueError
        sys.exit(f"restore_live: {err}")
    for name, value in out.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
