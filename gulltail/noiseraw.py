"""Per-device contributions of an ngspice .noise analysis, from its integrated plot written as an
ASCII raw file (`set filetype=ascii`, `write FILE` with the `noise2` plot current, after a
`noise ... pts_per_summary` analysis, which keeps one total for each noise source).

The file holds one point: `inoise_total` (input-referred, V rms) and, for every device, its total
and the totals of its own sources (1/f, channel thermal, each resistance ...), all V rms at the
input. Sources add in power, so the leaves (the names no other name extends) must add up to
`inoise_total`; a file where they do not, or that is truncated or garbled, is refused."""

import math
import re
from pathlib import Path


class RawError(ValueError):
    """An ASCII raw file that is not one complete integrated-noise point."""


def read(path):
    """{vector name: value} of a one-point ASCII raw file (names without the v( ) wrapper)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise RawError(f"{path}: cannot read ({err.strerror})") from err
    head = {}
    i = 0
    while i < len(lines) and not lines[i].startswith("Variables:"):
        key, _, value = lines[i].partition(":")
        head[key.strip()] = value.strip()
        i += 1
    try:
        nvar, npts = int(head["No. Variables"]), int(head["No. Points"])
    except (KeyError, ValueError) as err:
        raise RawError(f"{path}: no variable or point count in the header") from err
    if npts != 1 or head.get("Flags") != "real":
        raise RawError(f"{path}: expected one real point, found {npts} ({head.get('Flags')})")
    names = []
    for k in range(nvar):
        i += 1
        m = re.fullmatch(r"\s*(\d+)\s+(\S+)\s+\S+", lines[i] if i < len(lines) else "")
        if not m or int(m.group(1)) != k:
            raise RawError(f"{path}: variable line {k} is missing or garbled")
        name = m.group(2)
        names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)
    i += 1
    if i >= len(lines) or not lines[i].startswith("Values:"):
        raise RawError(f"{path}: no Values section after {nvar} variables")
    rows = [line.split() for line in lines[i + 1:] if line.strip()]
    if rows and (len(rows[0]) != 2 or rows[0][0] != "0"):
        raise RawError(f"{path}: garbled first value line")
    values = []
    for k, fields in enumerate(rows):
        fields = fields[1:] if k == 0 else fields
        if len(fields) != 1:
            raise RawError(f"{path}: garbled value line {k}")
        try:
            values.append(float(fields[0]))
        except ValueError as err:
            raise RawError(f"{path}: value {k} is not a number") from err
    if len(values) != nvar:
        raise RawError(f"{path}: {len(values)} values for {nvar} variables (truncated?)")
    if any(not math.isfinite(v) or v < 0 for v in values):
        raise RawError(f"{path}: a noise total is negative or not finite")
    return dict(zip(names, values))


def leaves(totals, total="inoise_total"):
    """The finest noise sources: names under `total` that no other name extends ('.' or '_')."""
    names = [n for n in totals if n != total and n.startswith(total)]
    parents = {n[:i] for n in names for i, c in enumerate(n) if c in "._"}
    return {n: totals[n] for n in names if n not in parents}


def by_instance(totals, top="xdut", total="inoise_total", depth=2, rel=0.01):
    """Input-referred noise (V rms) grouped by instance path below `top`, `depth` levels deep
    (e.g. 'xch.xota.xm1' for depth 3); sources outside `top` go under 'bench'. Fails unless the
    leaves add up (in power) to the total within `rel`."""
    if total not in totals:
        raise RawError(f"no {total} in the noise totals")
    parts = leaves(totals, total)
    power = sum(v * v for v in parts.values())
    if not math.isclose(math.sqrt(power), totals[total], rel_tol=rel):
        raise RawError(f"the sources add up to {math.sqrt(power):.4g} V, the total is {totals[total]:.4g} V")
    groups = {}
    for name, v in parts.items():
        path = [p for p in re.split(r"[._]", name) if p]
        key = "bench"
        if top in path:
            inst = [p for p in path[path.index(top) + 1:] if p.startswith("x")]
            key = ".".join(inst[:depth]) if inst else "bench"
        groups[key] = groups.get(key, 0.0) + v * v
    return {k: math.sqrt(p) for k, p in groups.items()}
