"""Post script of the thd bench: THD of each OUT and each channel's 100 Hz gain, over whole periods
from 20 ms to the end of the 60 ms record (thd.dat, written by the deck); thd_db is the worse
(higher) channel's."""
import math
import os
from pathlib import Path

from gulltail import sine, thd, wavefile

F0, T_START, T_END = 100.0, 20e-3, 60e-3
CHANNELS = ("1", "2")


def main():
    data = wavefile.read(Path(os.environ["SIGNOFF_DIR"]) / "thd.dat",
                         columns=["time"] + [f"{c}{ch}" for ch in CHANNELS for c in ("vout", "vin")],
                         until=T_END)
    t = data["time"]
    worst = []
    for ch in CHANNELS:
        vout, vin = data[f"vout{ch}"], data[f"vin{ch}"]
        worst.append(thd.thd_db(t, vout, F0, T_START))
        amps = thd.harmonics(t, vout, F0, T_START, n_harm=3)
        print(f"thd_db_ch{ch} = {worst[-1]:.2f}")
        print(f"hd2_db_ch{ch} = {20 * math.log10(amps[1] / amps[0]):.2f}")
        print(f"hd3_db_ch{ch} = {20 * math.log10(amps[2] / amps[0]):.2f}")
        print(f"gain_100hz_db_ch{ch} = {sine.gain_db(t, vin, vout, F0, T_START, T_END):.3f}")
    print(f"thd_db = {max(worst):.2f}")


if __name__ == "__main__":
    main()
