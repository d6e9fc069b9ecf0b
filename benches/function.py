"""Post script of the function bench: the wake-up and the amplification of the whole two-channel
circuit, from function.dat (written by the deck). Each channel's figures carry the suffix _ch1 or
_ch2; settle_err_mv is the larger of the two, gain_db the channel's farther from 40 dB. ready_ms is
the later READY's rise after enable; a READY that rose after the burst began, or never, fails."""
import os
from pathlib import Path

import numpy as np

from gulltail import settle, sine, wavefile

T_END = 9.1e-3
F_BURST, T_BURST = 1e3, 7.1e-3
LOGIC = 0.9  # mid-supply threshold of the 1.8 V logic
GAIN_CENTRE = 40.0
CHANNELS = ("1", "2")


def main():
    columns = ["time", "vref", "fs", "pd"] + [f"{c}{ch}" for ch in CHANNELS for c in ("vout", "vin", "inn", "inp", "rdy")]
    data = wavefile.read(Path(os.environ["SIGNOFF_DIR"]) / "function.dat", columns=columns, until=T_END)
    t = data["time"]
    t_enable = settle.edge_time(t, data["pd"], LOGIC, rising=False)
    t_release = settle.edge_time(t, data["fs"], LOGIC, rising=False)
    if not t_enable < t_release < t_enable + 1e-3:
        raise SystemExit(f"function: FS fell at {t_release * 1e6:.1f} us, enable at {t_enable * 1e6:.1f} us")
    before = t_release - 1e-6
    print(f"t_release_us = {(t_release - t_enable) * 1e6:.2f}")
    t_ready = max(settle.edge_time(t, data[f"rdy{ch}"], LOGIC, rising=True) for ch in CHANNELS)
    if not t_ready < T_BURST:
        raise SystemExit(f"function: READY rose at {t_ready * 1e3:.3f} ms, after the burst began")
    print(f"ready_ms = {(t_ready - t_enable) * 1e3:.3f}")
    errs, gains = [], []
    for ch in CHANNELS:
        vout = data[f"vout{ch}"]
        print(f"inp_err_mv_ch{ch} = {1e3 * abs(np.interp(before, t, data[f'inp{ch}'] - data['vref'])):.4g}")
        print(f"inn_err_mv_ch{ch} = {1e3 * abs(np.interp(before, t, data[f'inn{ch}'] - vout)):.4g}")
        errs.append(settle.max_error(t, vout, data["vref"], t_enable + 1e-3, t_enable + 4e-3))
        print(f"settle_err_mv_ch{ch} = {1e3 * errs[-1]:.4f}")
        gains.append(sine.gain_db(t, data[f"vin{ch}"], vout - data["vref"], F_BURST, T_BURST + 0.5e-3, T_END))
        print(f"gain_db_ch{ch} = {gains[-1]:.4f}")
    print(f"settle_err_mv = {1e3 * max(errs):.4f}")
    print(f"gain_db = {max(gains, key=lambda g: abs(g - GAIN_CENTRE)):.4f}")


if __name__ == "__main__":
    main()
