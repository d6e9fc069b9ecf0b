"""Post script of the psrr bench: input-referred supply rejection at 1 kHz and supply-to-output
rejection at 100 kHz, each the worse of OUT and OUT - VREF, from psrr.dat (written by the deck)."""
import os
from pathlib import Path

from gulltail import psrr, wavefile


def main():
    data = wavefile.read(Path(os.environ["SIGNOFF_DIR"]) / "psrr.dat", columns=["frequency", "a_diff", "a_out", "a_outref"], until=1e6)
    freq, supply = data["frequency"], [data["a_out"], data["a_outref"]]
    print(f"psrr_in_1k_db = {psrr.psrr_in_db(freq, data['a_diff'], supply, 1e3):.3f}")
    print(f"sor_100k_db = {psrr.sor_db(freq, supply, 1e5):.3f}")
    print(f"psrr_out_only_1k_db = {psrr.psrr_in_db(freq, data['a_diff'], [data['a_out']], 1e3):.3f}")


if __name__ == "__main__":
    main()
