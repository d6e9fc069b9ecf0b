"""Post script of the psrr bench: supply rejection on both pins and common-mode rejection of each
channel, from psrr.dat (written by the deck). Each reading is the worse of OUTn and OUTn - VREF;
psrr_in_1k_db and sor_100k_db are the worst of the VDD and VSS readings, each channel's (suffix
_ch1, _ch2) and the worse channel's (no suffix); cmrr_50_db likewise."""
import os
from pathlib import Path

from gulltail import psrr, wavefile

CHANNELS = ("1", "2")
READINGS = {"vdd": ["a_vdd_out", "a_vdd_outref"], "vss": ["a_vss_out", "a_vss_outref"]}
COMMON = ["a_cm_out", "a_cm_outref"]


def figures(freq, data, ch):
    """{name: dB} of one channel: each pin's readings, the worst supply reading, common mode."""
    a_diff = data[f"a_diff{ch}"]
    out = {}
    for pin, cols in READINGS.items():
        gains = [data[c + ch] for c in cols]
        out[f"psrr_{pin}_1k_db"] = psrr.psrr_in_db(freq, a_diff, gains, 1e3)
        out[f"sor_{pin}_100k_db"] = psrr.sor_db(freq, gains, 1e5)
    supply = [data[c + ch] for cols in READINGS.values() for c in cols]
    out["psrr_in_1k_db"] = psrr.psrr_in_db(freq, a_diff, supply, 1e3)
    out["sor_100k_db"] = psrr.sor_db(freq, supply, 1e5)
    common = [data[c + ch] for c in COMMON]
    for f, tag in ((50, "50"), (1e3, "1k")):
        out[f"cmrr_{tag}_db"] = psrr.psrr_in_db(freq, a_diff, common, f)
    return out


def main():
    columns = ["frequency"] + [c + ch for ch in CHANNELS
                               for c in ["a_diff"] + [c for cols in READINGS.values() for c in cols] + COMMON]
    data = wavefile.read(Path(os.environ["SIGNOFF_DIR"]) / "psrr.dat", columns=columns, until=1e6)
    per = {ch: figures(data["frequency"], data, ch) for ch in CHANNELS}
    for name in per[CHANNELS[0]]:
        for ch in CHANNELS:
            print(f"{name}_ch{ch} = {per[ch][name]:.3f}")
        # every figure here is a rejection: the worse channel is the lower
        print(f"{name} = {min(per[ch][name] for ch in CHANNELS):.3f}")


if __name__ == "__main__":
    main()
