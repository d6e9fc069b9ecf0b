"""Post script of the function bench: the wake-up and the amplification of the whole circuit,
from function.dat (written by the deck)."""
import os
from pathlib import Path

import numpy as np

from gulltail import settle, sine, wavefile

T_END = 6.1e-3
F_BURST, T_BURST = 1e3, 4.1e-3
LOGIC = 0.9  # mid-supply threshold of the 1.8 V logic


def main():
    data = wavefile.read(Path(os.environ["SIGNOFF_DIR"]) / "function.dat",
                         columns=["time", "vout", "vref", "fs", "pd", "vin", "inn", "inp"], until=T_END)
    t = data["time"]
    t_enable = settle.edge_time(t, data["pd"], LOGIC, rising=False)
    t_release = settle.edge_time(t, data["fs"], LOGIC, rising=False)
    if not t_enable < t_release < t_enable + 1e-3:
        raise SystemExit(f"function: FS fell at {t_release * 1e6:.1f} us, enable at {t_enable * 1e6:.1f} us")
    before = t_release - 1e-6
    print(f"t_release_us = {(t_release - t_enable) * 1e6:.2f}")
    print(f"inp_err_mv = {1e3 * abs(np.interp(before, t, data['inp'] - data['vref'])):.4g}")
    print(f"inn_err_mv = {1e3 * abs(np.interp(before, t, data['inn'] - data['vout'])):.4g}")
    err = settle.max_error(t, data["vout"], data["vref"], t_enable + 1e-3, t_enable + 4e-3)
    print(f"settle_err_mv = {1e3 * err:.4f}")
    gain = sine.gain_db(t, data["vin"], data["vout"] - data["vref"], F_BURST, T_BURST + 0.5e-3, T_END)
    print(f"gain_db = {gain:.4f}")


if __name__ == "__main__":
    main()
