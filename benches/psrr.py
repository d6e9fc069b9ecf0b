"""Post script of the psrr bench: supply rejection on both pins and common-mode rejection, from
psrr.dat (written by the deck). Each reading is the worse of OUT and OUT - VREF; psrr_in_1k_db and
sor_100k_db are the worst of the VDD and VSS readings."""
import os
from pathlib import Path

from gulltail import psrr, wavefile

READINGS = {"vdd": ["a_vdd_out", "a_vdd_outref"], "vss": ["a_vss_out", "a_vss_outref"]}
COMMON = ["a_cm_out", "a_cm_outref"]


def main():
    columns = ["frequency", "a_diff"] + [c for cols in READINGS.values() for c in cols] + COMMON
    data = wavefile.read(Path(os.environ["SIGNOFF_DIR"]) / "psrr.dat", columns=columns, until=1e6)
    freq, a_diff = data["frequency"], data["a_diff"]
    for pin, cols in READINGS.items():
        gains = [data[c] for c in cols]
        print(f"psrr_{pin}_1k_db = {psrr.psrr_in_db(freq, a_diff, gains, 1e3):.3f}")
        print(f"sor_{pin}_100k_db = {psrr.sor_db(freq, gains, 1e5):.3f}")
    supply = [data[c] for cols in READINGS.values() for c in cols]
    print(f"psrr_in_1k_db = {psrr.psrr_in_db(freq, a_diff, supply, 1e3):.3f}")
    print(f"sor_100k_db = {psrr.sor_db(freq, supply, 1e5):.3f}")
    common = [data[c] for c in COMMON]
    for f, tag in ((50, "50"), (1e3, "1k")):
        print(f"cmrr_{tag}_db = {psrr.psrr_in_db(freq, a_diff, common, f):.3f}")


if __name__ == "__main__":
    main()
