"""Miller comparison table: compare.md from the logs of benches/compare_miller.sh.

Reads OUT/logs/{product,variant}_CORNER.log, the lines that `signoff sim ... loop psrr` printed
("loop tt: name=value, ..."), and writes OUT/compare.md: for each corner, the product's and the
variant's figures (the worse channel's, as printed without a suffix) and their difference. Exits
non-zero, before writing, when a log, a bench's line or a figure is missing, repeated or not a
number; and after writing, when the variant's pm_settle at tt is more than TOLERANCE_DEG from the
product's (the comparison is then no longer one of equal phase margin)."""
import argparse
import math
import re
import sys
from pathlib import Path

# (bench, figure, heading)
FIGURES = [("loop", "pm_settle_deg", "pm_settle (deg)"),
           ("loop", "pm_run_deg", "pm_run (deg)"),
           ("psrr", "psrr_vdd_1k_db", "PSRR VDD 1 kHz (dB)"),
           ("psrr", "psrr_vss_1k_db", "PSRR VSS 1 kHz (dB)"),
           ("psrr", "sor_vdd_100k_db", "VDD to OUT 100 kHz (dB)"),
           ("psrr", "sor_vss_100k_db", "VSS to OUT 100 kHz (dB)")]
SIDES = {"product": "indirect (product)", "variant": "Miller (variant)"}
TOLERANCE_DEG = 2.0
LINE = re.compile(r"^(?P<bench>[a-z_]+) (?P<corner>[a-z_0-9]+): (?P<pairs>.*)$")


def parse(text, corner):
    """{bench: {name: value}} from one signoff log, for the benches of FIGURES at corner."""
    benches = {b for b, _, _ in FIGURES}
    found = {}
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if not m or m["bench"] not in benches or m["corner"] != corner:
            continue
        if m["bench"] in found:
            raise ValueError(f"two lines for {m['bench']} at {corner}")
        values = {}
        for pair in m["pairs"].split(", "):
            name, sep, value = pair.partition("=")
            if not sep or name in values:
                raise ValueError(f"garbled or repeated figure {pair!r} in {m['bench']} at {corner}")
            values[name] = value
        found[m["bench"]] = values
    return found


def figure(found, bench, name, where):
    """One figure as a finite float, or ValueError naming what is missing."""
    if bench not in found:
        raise ValueError(f"{where}: no line of bench {bench}")
    if name not in found[bench]:
        raise ValueError(f"{where}: {bench}.{name} missing")
    try:
        value = float(found[bench][name])
    except ValueError:
        raise ValueError(f"{where}: {bench}.{name} = {found[bench][name]!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{where}: {bench}.{name} = {value}")
    return value


def collect(logs, corners):
    """{(side, corner): {name: value}} and {(corner, name): the larger channel-to-channel spread of
    the two sides}."""
    table, spread = {}, {}
    for corner in corners:
        for side in SIDES:
            path = logs / f"{side}_{corner}.log"
            if not path.is_file():
                raise ValueError(f"{path} missing")
            found = parse(path.read_text(), corner)
            where = f"{side} at {corner} ({path})"
            table[side, corner] = {n: figure(found, b, n, where) for b, n, _ in FIGURES}
            for b, n, _ in FIGURES:
                chs = [figure(found, b, f"{n}_ch{ch}", where) for ch in (1, 2)]
                spread[corner, n] = max(spread.get((corner, n), 0.0), abs(chs[0] - chs[1]))
    return table, spread


def render(table, spread, corners, run_line):
    """compare.md as text."""
    head = "| corner | compensation | " + " | ".join(h for _, _, h in FIGURES) + " |"
    rows = [head, "|" + "---|" * (len(FIGURES) + 2)]
    for corner in corners:
        for side, label in SIDES.items():
            rows.append(f"| {corner} | {label} | "
                        + " | ".join(f"{table[side, corner][n]:.2f}" for _, n, _ in FIGURES) + " |")
        diff = [table["product", corner][n] - table["variant", corner][n] for _, n, _ in FIGURES]
        rows.append(f"| {corner} | indirect - Miller | "
                    + " | ".join(f"{d:+.2f}" for d in diff) + " |")
        rows.append(f"| {corner} | channels differ by | "
                    + " | ".join(f"{spread[corner, n]:.2f}" for _, n, _ in FIGURES) + " |")
    d_pm = table["variant", "tt"]["pm_settle_deg"] - table["product", "tt"]["pm_settle_deg"]
    return "\n".join([
        "# Indirect against Miller compensation",
        "",
        run_line,
        "",
        "Each figure is the worse channel's. PSRR is input-referred (differential gain over supply "
        "gain) at 1 kHz, and the 100 kHz figures are supply to output; each is the worse of OUT "
        "and OUT - VREF, taken against the macro's VSS. Higher is better in every column.",
        "",
        *rows,
        "",
        f"pm_settle at tt, Miller less indirect: {d_pm:+.2f} deg "
        + (f"(within {TOLERANCE_DEG:g} deg: equal phase margin)." if abs(d_pm) <= TOLERANCE_DEG else
           f"(more than {TOLERANCE_DEG:g} deg: NOT a comparison at equal phase margin)."),
        "",
        "The two channels are one circuit with no mismatch drawn, so the difference between their "
        "readings (channels differ by: the larger of product and variant) shows how finely each "
        "reading resolves at that corner. A difference between the compensations that is not well "
        "above it is not resolved.",
        ""]), d_pm


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out", type=Path, help="the folder of compare_miller.sh (logs/ in it)")
    ap.add_argument("--corners", required=True, help="corners, with commas between them")
    ap.add_argument("--run", required=True, help="the line saying what was run")
    args = ap.parse_args(argv)
    corners = [c for c in args.corners.split(",") if c]
    if "tt" not in corners:
        sys.exit("miller_table: tt must be among the corners")
    try:
        table, spread = collect(args.out / "logs", corners)
    except ValueError as err:
        sys.exit(f"miller_table: {err}")
    text, d_pm = render(table, spread, corners, args.run)
    (args.out / "compare.md").write_text(text)
    print(text, end="")
    if abs(d_pm) > TOLERANCE_DEG:
        sys.exit(f"miller_table: pm_settle at tt differs by {d_pm:+.2f} deg, more than "
                 f"{TOLERANCE_DEG:g}: the variant needs tuning again")


if __name__ == "__main__":
    main()
