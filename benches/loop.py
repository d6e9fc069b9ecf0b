"""Post script of the loop bench: least phase margin over every unity crossing of each loop, and
the least gain margin, from the loop gains that the deck wrote (real and imaginary parts). For the
loops that each channel has, each channel's figures (suffix _ch1, _ch2) and the worse of the two."""
import os
from pathlib import Path

from gulltail import loop, wavefile

# loop: {channel suffix: files}; the reference loop is shared by both channels; rr is each
# channel's restore follower
RUNS = {"run": {"_ch1": ["loop_run_ch1.dat"], "_ch2": ["loop_run_ch2.dat"]},
        "settle": {"_ch1": ["loop_settle_ch1.dat"], "_ch2": ["loop_settle_ch2.dat"]},
        "ref": {"": ["loop_ref_light.dat", "loop_ref_heavy.dat"]},
        "boost": {"_ch1": ["loop_boost_run_ch1.dat", "loop_boost_settle_ch1.dat"],
                  "_ch2": ["loop_boost_run_ch2.dat", "loop_boost_settle_ch2.dat"]},
        "rr": {"_ch1": ["loop_rr_run_ch1.dat", "loop_rr_settle_ch1.dat"],
               "_ch2": ["loop_rr_run_ch2.dat", "loop_rr_settle_ch2.dat"]}}


def margins(folder, files):
    """Least phase margin and least gain margin (None: no -180 deg crossing) over files."""
    pm, gm = [], []
    for file in files:
        data = wavefile.read(folder / file, columns=["frequency", "t_re", "t_im"], until=1e8)
        pms, gms = loop.margins(data["frequency"], data["t_re"] + 1j * data["t_im"])
        tag = Path(file).stem.removeprefix("loop_")
        for f, m in pms:
            print(f"{tag}: unity crossing at {f:.4g} Hz, phase margin {m:.1f} deg")
        pm.append(min(m for _, m in pms))
        gm += [m for _, m in gms]
    return min(pm), (min(gm) if gm else None)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name, channels in RUNS.items():
        pms, gms = [], []
        for suffix, files in channels.items():
            pm, gm = margins(folder, files)
            pms.append(pm)
            gms += [] if gm is None else [gm]
            if suffix:
                print(f"pm_{name}_deg{suffix} = {pm:.2f}")
                print(f"gm_{name}_db{suffix} = {99 if gm is None else gm:.2f}")
        print(f"pm_{name}_deg = {min(pms):.2f}")
        # no -180 deg crossing within the sweep: the gain margin is not bounded there (printed as 99)
        print(f"gm_{name}_db = {min(gms) if gms else 99:.2f}")


if __name__ == "__main__":
    main()
