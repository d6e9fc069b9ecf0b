"""Post script of the noise bench: the contributions to each channel's input-referred noise, and
the frozen-noise estimate (an estimate from .noise: benches/noise.sp, gulltail.frozen).

Contributions, 1 Hz to 1 kHz at OUTn, from contrib1.raw and contrib2.raw: by block
(vn_blk_<path>_uv_chn, the six largest) and by device (vn_dev_<path>_uv_chn, the eight largest),
in uV rms at the input.

Frozen noise at OUT in mV rms, each spectrum of frozen.dat integrated from 1 mHz to 100 MHz and
checked against ngspice's total in frozen_total.txt: frozen_<ratio>_mvrms_chn for each ratio
(eq: rn = rp; rn3, rn10: rn = 3 rp, 10 rp; rp3, rp10: rp = 3 rn, 10 rn), channel 1's share of each
resistor (frozen_<ratio>_rn_mvrms_ch1, _rp_), each channel's worst (frozen_out_mvrms_chn) and the
worst of all (frozen_out_mvrms)."""
import os
from pathlib import Path

from gulltail import frozen, noiseraw, wavefile

CHANNELS = ("1", "2")
RATIOS = ("eq", "rn3", "rn10", "rp3", "rp10")
F_LOW, F_HIGH = 1e-3, 1e8


def contributions(folder, ch):
    totals = noiseraw.read(folder / f"contrib{ch}.raw")
    for depth, tag, count in ((2, "blk", 6), (3, "dev", 8)):
        groups = noiseraw.by_instance(totals, depth=depth)
        for name, vn in sorted(groups.items(), key=lambda kv: (-kv[1], kv[0]))[:count]:
            print(f"vn_{tag}_{name.replace('.', '_')}_uv_ch{ch} = {vn * 1e6:.4f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    for ch in CHANNELS:
        contributions(folder, ch)
    columns = [f"s_{r}_ch{ch}" for ch in CHANNELS for r in RATIOS]
    spectra = wavefile.read(folder / "frozen.dat", columns=columns, until=F_HIGH)
    freq = spectra["frequency"]
    if freq[0] > F_LOW * (1 + 1e-6):
        raise SystemExit(f"noise.py: frozen.dat starts at {freq[0]:g} Hz, not {F_LOW:g} Hz")
    shares = [f"{side}_{r}_ch1" for r in RATIOS for side in ("rn", "rp")]
    totals = frozen.read_totals(folder / "frozen_total.txt",
                                [f"t_{r}_ch{ch}" for ch in CHANNELS for r in RATIOS] + shares)
    per = {}
    for ch in CHANNELS:
        per[ch] = {r: frozen.checked_rms(freq, spectra[f"s_{r}_ch{ch}"], totals[f"t_{r}_ch{ch}"])
                   for r in RATIOS}
        for r in RATIOS:
            print(f"frozen_{r}_mvrms_ch{ch} = {per[ch][r] * 1e3:.4f}")
    for r in RATIOS:
        for side in ("rn", "rp"):
            print(f"frozen_{r}_{side}_mvrms_ch1 = {totals[f'{side}_{r}_ch1'] * 1e3:.4f}")
    for ch in CHANNELS:
        print(f"frozen_out_mvrms_ch{ch} = {frozen.worst(per[ch])[1] * 1e3:.4f}")
    every = {f"{r}_ch{ch}": per[ch][r] for ch in CHANNELS for r in RATIOS}
    print(f"frozen_out_mvrms = {frozen.worst(every)[1] * 1e3:.4f}")


if __name__ == "__main__":
    main()
