"""Post script of the loop bench: least phase margin over every unity crossing of each loop, and
the least gain margin, from the loop gains that the deck wrote (real and imaginary parts)."""
import os
from pathlib import Path

from gulltail import loop, wavefile

RUNS = {"run": ["loop_run.dat"], "settle": ["loop_settle.dat"], "ref": ["loop_ref_light.dat", "loop_ref_heavy.dat"],
        "boost": ["loop_boost_run.dat", "loop_boost_settle.dat"]}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name, files in RUNS.items():
        pm, gm = [], []
        for file in files:
            data = wavefile.read(folder / file, columns=["frequency", "t_re", "t_im"], until=1e8)
            pms, gms = loop.margins(data["frequency"], data["t_re"] + 1j * data["t_im"])
            tag = Path(file).stem.removeprefix("loop_")
            for f, m in pms:
                print(f"{tag}: unity crossing at {f:.4g} Hz, phase margin {m:.1f} deg")
            pm.append(min(m for _, m in pms))
            gm += [m for _, m in gms]
        print(f"pm_{name}_deg = {min(pm):.2f}")
        # no -180 deg crossing within the sweep: the gain margin is not bounded there (printed as 99)
        print(f"gm_{name}_db = {min(gm) if gm else 99:.2f}")


if __name__ == "__main__":
    main()
