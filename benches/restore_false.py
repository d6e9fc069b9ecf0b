"""Post script of the restore_false bench: restores that no overload caused, from
restore_false.dat (written by the deck). With 6 mVpp on both channels from before the wake:
- restores: RS1 pulses after READY1 first rose plus RS2 pulses after READY2 first rose
  (restores_ch1, restores_ch2 each channel's);
- out_peak_mv_ch1, _ch2: each channel's largest |OUT - VREF| from its READY to the end (how close
  the signal comes to the window's edge, VREF +- 4/18 VDD).
A record that is missing, short or garbled, or in which a READY never rose, is refused (exit 1)."""
import os
import sys
from pathlib import Path

import numpy as np

from gulltail import restore, settle, wavefile

COLUMNS = ["time", "out1", "out2", "vref", "pd", "rs1", "rs2", "rdy1", "rdy2"]
T_END = 40e-3
LOGIC = 0.9


def figures(d):
    t = d["time"]
    t_enable = settle.edge_time(t, d["pd"], LOGIC, rising=False)
    out = {}
    total = 0
    for ch in ("1", "2"):
        t_ready = settle.edge_time(t, d[f"rdy{ch}"], LOGIC, rising=True)
        pulses = restore.rising_edges(t, d[f"rs{ch}"], LOGIC)
        n = int(np.count_nonzero(pulses > t_ready))
        total += n
        out[f"ready_ms_ch{ch}"] = 1e3 * (t_ready - t_enable)
        out[f"restores_ch{ch}"] = n
        out[f"out_peak_mv_ch{ch}"] = 1e3 * settle.max_error(t, d[f"out{ch}"], d["vref"], t_ready, t[-1])
    out["restores"] = total
    return out


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "restore_false.dat"
    try:
        data = wavefile.read(path, columns=COLUMNS, until=T_END)
        out = figures(data)
    except ValueError as err:      # WaveError is a ValueError
        sys.exit(f"restore_false: {err}")
    for name, value in out.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
