"""Post script of the recovery_long bench: for each step on channel 1, the time from the step's
end until |OUT1 - VREF| is within 10 mV and stays so until the next step (or the record's end)."""
import os
from pathlib import Path

import numpy as np

from gulltail import settle, wavefile

T_END = 2.0
STEPS = {"pos": (12e-3, 1.0), "neg": (1.010, T_END)}   # (step's end, end of its window)
TOL = 10e-3


def main():
    data = wavefile.read(Path(os.environ["SIGNOFF_DIR"]) / "recovery.dat", columns=["time", "d1"], until=T_END)
    t, d = data["time"], data["d1"]
    for name, (t_step, t_stop) in STEPS.items():
        keep = t <= t_stop
        print(f"out1_recovery_{name}_ms = {1e3 * settle.settling_time(t[keep], d[keep], 0.0, TOL, t_step):.1f}")
        print(f"out1_end_{name}_mv = {1e3 * float(np.interp(t_stop, t, d)):.3f}")


if __name__ == "__main__":
    main()
