"""Post script of the thd bench: THD of OUT and the 100 Hz gain, over whole periods from 20 ms to
the end of the 60 ms record (thd.dat, written by the deck)."""
import math
import os
from pathlib import Path

from gulltail import sine, thd, wavefile

F0, T_START, T_END = 100.0, 20e-3, 60e-3


def main():
    data = wavefile.read(Path(os.environ["SIGNOFF_DIR"]) / "thd.dat", columns=["time", "vout", "vin"], until=T_END)
    t, vout, vin = data["time"], data["vout"], data["vin"]
    print(f"thd_db = {thd.thd_db(t, vout, F0, T_START):.2f}")
    amps = thd.harmonics(t, vout, F0, T_START, n_harm=3)
    print(f"hd2_db = {20 * math.log10(amps[1] / amps[0]):.2f}")
    print(f"hd3_db = {20 * math.log10(amps[2] / amps[0]):.2f}")
    print(f"gain_100hz_db = {sine.gain_db(t, vin, vout, F0, T_START, T_END):.3f}")


if __name__ == "__main__":
    main()
