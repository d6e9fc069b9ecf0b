"""Post script of the noise bench: the settle-mode estimate of the noise that the release of the
fast-settle switches freezes on Cin (an estimate from .noise, see gulltail.frozen), from the
spectra and the gate ramp that benches/noise.sp wrote.

Also the contributions to the input-referred noise at OUT (1 Hz to 1 kHz), from contrib.raw: by
block (vn_blk_<path>_uv) and the eight largest devices (vn_dev_<path>_uv), in uV rms.

Prints t_efold_us (the switch's e-fold time at turn-off) and frozen_out_mvrms, the differential
voltage frozen on the two Cin times Cin/Cf = 100, at OUT: the spectrum through the release
(t_e) and the settle window (from the release, at most 488 us after enable, to 4 ms), plus kT/Cin
for each of the two input switches."""
import os
from pathlib import Path

from gulltail import frozen, noiseraw, wavefile

C_IN = 20e-12          # 100 units of 200 fF (gt_chan)
GAIN = 100.0           # Cin / Cf
T_WINDOW = 4e-3 - 457e-6   # longest time from the release to the end of the settle window
TURN_OFF = (0.35, 0.55)  # gate window above V(a) = VREF where the lvt switch turns off (|Vtp| ~ 0.45 V)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    ramp = wavefile.read(folder / "ramp.dat", columns=["time", "v(g2)", "v(r2)"], until=400e-6)
    vref = float(ramp["v(r2)"][-1])
    t_e = frozen.efold_time(ramp["time"], ramp["v(g2)"], vref + TURN_OFF[0], vref + TURN_OFF[1], temp_c=temp)
    print(f"t_efold_us = {t_e * 1e6:.3f}")
    spec = wavefile.read(folder / "frozen.dat", columns=["frequency", "onoise_spectrum"], until=1e8)
    v = frozen.frozen_rms(spec["frequency"], spec["onoise_spectrum"], t_e, C_IN, temp_c=temp,
                          switches=2, t_w=T_WINDOW)
    print(f"frozen_out_mvrms = {GAIN * v * 1e3:.4f}")
    totals = noiseraw.read(folder / "contrib.raw")
    for depth, tag, count in ((2, "blk", 6), (3, "dev", 8)):
        groups = noiseraw.by_instance(totals, depth=depth)
        for name, vn in sorted(groups.items(), key=lambda kv: -kv[1])[:count]:
            print(f"vn_{tag}_{name.replace('.', '_')}_uv = {vn * 1e6:.4f}")

if __name__ == "__main__":
    main()
