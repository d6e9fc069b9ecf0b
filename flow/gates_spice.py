"""gt_seq gates as SPICE.

Converts the flow's final netlist of gt_seq (written with power pins from 6_final.odb) into the
subcircuit gt_seq_gates (ports vdd vss clk pd fr ovr1 ovr2 fs rs1 rs2 bst1 bst2 ready1 ready2:
power, then the inputs, then the outputs, each in gt_seq's own order), followed by the kit's subcircuits of the
cells it uses, copied from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice.

- Every placed cell is kept (logic, buffers, clock tree, tie and decap cells); cells whose kit
  subcircuit holds no device (fill_*, tapvpwrvgnd_1) are left out and counted in the header.
- VPWR and VPB go to vdd, VGND and VNB to vss; the netlist must agree.
- Each net's wiring capacitance (its total in 6_final.spef) becomes one capacitor to vss.
- The kit's tie cell (conb_1) uses sky130_fd_pr__res_generic_po, which the simulation models lack:
  it becomes a plain resistor of the same value (48.2 ohm/sq, a few ohms).
- The kit's cell netlists give no junction areas (ad/as/pd/ps): junction leakage and capacitance
  of the cells are not counted. Device sizes are in the kit's units (w=420000u with scale=1u).

usage: gates_spice.py PG_NETLIST LOGIC_NETLIST SPEF KIT_SPICE OUT
"""
import re
import sys
from pathlib import Path

PORTS = ["vdd", "vss", "clk", "pd", "fr", "ovr1", "ovr2",
         "fs", "rs1", "rs2", "bst1", "bst2", "ready1", "ready2"]
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLY_NETS = {"VDD": "vdd", "VSS": "vss"}
POLY_RSH = 48.2  # ohm/sq, sky130 poly (kit's rp1)


def fail(msg):
    sys.exit(f"gates_spice: {msg}")


def unescape(name):
    """A Verilog name without its escape (\\name followed by a space)."""
    name = name.strip()
    return name[1:] if name.startswith("\\") else name


def read_instances(path):
    """Cell instances of a flat Verilog netlist: [(master, name, {pin: net})]."""
    text = Path(path).read_text()
    mods = re.findall(r"^\s*module\s+(\w+)", text, re.M)
    if mods != ["gt_seq"]:
        fail(f"{path}: expected one module gt_seq, found {mods}")
    body = text.split(";", 1)[1]
    inst_re = re.compile(r"(sky130_fd_sc_hd__\w+)\s+(\\\S+\s|\w+)\s*\((.*?)\)\s*;", re.S)
    pin_re = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|[^\s()]*)\s*\)")
    insts = []
    for master, name, conns in inst_re.findall(body):
        pins = {p: unescape(n) for p, n in pin_re.findall(conns)}
        if not pins and conns.strip():
            fail(f"{path}: unparsed connections of {unescape(name)}")
        insts.append((master, unescape(name), pins))
    leftover = inst_re.sub("", body)
    if re.search(r"\bsky130_\w+\s+\S+\s*\(", leftover):
        fail(f"{path}: an instance was not parsed")
    if not insts:
        fail(f"{path}: no cell instances")
    return insts


def read_kit(path):
    """Kit subcircuits: {name: (pins, [lines])}."""
    cells, cur = {}, None
    lines = Path(path).read_text().splitlines()
    # join continuation lines
    joined = []
    for ln in lines:
        if ln.startswith("+") and joined:
            joined[-1] += " " + ln[1:].strip()
        else:
            joined.append(ln)
    for ln in joined:
        tok = ln.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            cur = tok[1]
            cells[cur] = (tok[2:], [])
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur is not None and not ln.startswith("*"):
            cells[cur][1].append(ln)
    return cells


def read_spef_caps(path):
    """Total capacitance of each net in farads: {verilog net name: C}."""
    text = Path(path).read_text()
    m = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    if not m:
        fail(f"{path}: no *C_UNIT")
    scale = float(m.group(1)) * {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}[m.group(2).upper()]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text.split("*PORTS")[0].split("*NAME_MAP")[-1], re.M))
    caps = {}
    for key, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        name = names.get(key, key).replace("\\", "")
        caps[name] = float(total) * scale
    if not caps:
        fail(f"{path}: no *D_NET")
    return caps


def convert_device(line):
    """A kit device line for the simulation models (res_generic_po becomes a plain resistor)."""
    tok = line.split()
    if "sky130_fd_pr__res_generic_po" in tok:
        params = dict(t.split("=", 1) for t in tok if "=" in t)
        w = float(params["w"].rstrip("u")) * 1e-6
        l = float(params["l"].rstrip("u")) * 1e-6
        return f"R{tok[0][1:]} {tok[1]} {tok[2]} {POLY_RSH * l / w:.4g}"
    return line


def spice_name(net, table):
    if net in table:
        return table[net]
    base = re.sub(r"[^A-Za-z0-9_]", "_", net).strip("_") or "n"
    name, k = f"n_{base}", 1
    while name in table.values():
        k += 1
        name = f"n_{base}_{k}"
    table[net] = name
    return name


def main():
    if len(sys.argv) != 6:
        fail("usage: gates_spice.py PG_NETLIST LOGIC_NETLIST SPEF KIT_SPICE OUT")
    pg, logic, spef, kit_path, out = sys.argv[1:]
    insts = read_instances(pg)
    kit = read_kit(kit_path)
    caps = read_spef_caps(spef)

    # the logic netlist's cells must all be in the power netlist, with the same masters
    pg_masters = {name: master for master, name, _ in insts}
    for master, name, _ in read_instances(logic):
        if pg_masters.get(name) != master:
            fail(f"{name} ({master}) of {logic} is not in {pg}")

    table = {p: p for p in PORTS[2:]}
    table.update(SUPPLY_NETS)
    lines, used, left_out, dangling, inames = [], {}, {}, 0, set()
    for master, name, pins in insts:
        if master not in kit:
            fail(f"{master} is not in {kit_path}")
        kpins, devices = kit[master]
        if not devices:
            left_out[master] = left_out.get(master, 0) + 1
            continue
        used[master] = used.get(master, 0) + 1
        nodes = []
        for p in kpins:
            if p in SUPPLY_PINS:
                if SUPPLY_NETS.get(pins.get(p)) != SUPPLY_PINS[p]:
                    fail(f"{name}.{p} is on {pins.get(p)!r}, not on {SUPPLY_PINS[p]}")
                nodes.append(SUPPLY_PINS[p])
            elif pins.get(p):
                nodes.append(spice_name(pins[p], table))
            else:
                dangling += 1
                nodes.append(f"nc_{dangling}")
        extra = set(pins) - set(kpins)
        if extra:
            fail(f"{name}: pins {sorted(extra)} are not in the kit's {master}")
        iname = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        if iname in inames:
            fail(f"two instances named {iname}")
        inames.add(iname)
        lines.append(f"{iname} {' '.join(nodes)} {master}")

    wires = []
    for net, node in table.items():
        if node in ("vdd", "vss"):
            continue
        c = caps.get(net)
        if c is None:
            fail(f"net {net} has no capacitance in {spef}")
        wires.append(f"Cw_{node} {node} vss {c:.4g}")
    flops = sum(n for m, n in used.items() if re.match(r"sky130_fd_sc_hd__df", m))
    if not flops:
        fail("no flip-flop in the netlist")
    if not used.get("sky130_fd_sc_hd__dlclkp_1"):
        fail("no clock gate (dlclkp_1) in the netlist")

    text = ["* gt_seq_gates: gt_seq's gates from the flow's final netlist (generated by flow/gates_spice.py)",
            f"* flip-flops: {flops}",
            "* cells: " + ", ".join(f"{n} {m.split('__')[1]}" for m, n in sorted(used.items())),
            "* left out, no devices in the kit's subcircuit: "
            + (", ".join(f"{n} {m.split('__')[1]}" for m, n in sorted(left_out.items())) or "none"),
            f".subckt gt_seq_gates {' '.join(PORTS)}"]
    text += lines
    text.append("* wiring, each net's total from 6_final.spef")
    text += wires
    text.append(".ends gt_seq_gates")
    text.append("")
    text.append("* the kit's cells (sky130_fd_sc_hd.spice)")
    for master in sorted(used):
        kpins, devices = kit[master]
        text.append(f".subckt {master} {' '.join(kpins)}")
        text += [convert_device(d) for d in devices]
        text.append(".ends")
    Path(out).write_text("\n".join(text) + "\n")
    print(f"gate_cells = {sum(used.values())}", file=sys.stderr)
    print(f"flops = {flops}", file=sys.stderr)


if __name__ == "__main__":
    main()
