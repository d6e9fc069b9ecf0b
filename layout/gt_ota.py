# gt_ota layout
# Draws the OTA core of design/gt_ota.spice with klayout.db: rows of transistors with vertical
# gates, each row in a tap ring (n-tap in its well for PMOS, p-tap for NMOS), a met2 track above
# the row for every net in it, met1 stubs from each source/drain strip and gate head up to its
# track, and met1 trunks in a channel on each side joining a net's tracks across rows.
# Usage: $PYTHON_EXE layout/gt_ota.py OUT.gds [OUT.png]
import math
import sys
import klayout.db as db

LAYERS = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44),
              li=(67, 20), mcon=(67, 44), m1=(68, 20), via=(68, 44), m2=(69, 20),
              nsdm=(93, 44), psdm=(94, 20), npc=(95, 20), lvtn=(125, 44),
              m1lbl=(68, 5), m2lbl=(69, 5), m2pin=(69, 16), bound=(235, 4))
PORTS = ["vdd", "vss", "inp", "inn", "oa", "o1", "cn", "cnb", "ib", "pd"]


def rep(a, g, b, n):
    """n fingers of gate g on strips alternating a, b, a, ... (n + 1 strips)."""
    return " ".join(([a, g, b, g] * n)[:2 * n] + [a if n % 2 == 0 else b])


# ---- rows, bottom to top: groups of (kind, body net, [(lvt, W, L, "strip gate strip ...")])
# (a group is one tap ring; p groups sit in an n-well on their body net)
ROWS = [
    ("N1", [("n", "vss", [  # NMOS mirror XM3L/XM3R 24/8: 2 x 12/8 a side, L R R L, dummies
        (1, 12, 8, "vss vss vss"), (1, 12, 8, "c1 d1 vss d1 cn d1 vss d1 c1"),
        (1, 12, 8, "vss vss vss")])]),
    ("N2", [("n", "vss", [
        (0, .42, .15, "g5l pd vss pd g5r"),        # XPD4, XPD5
        (0, 10, 1, "vss vss vss"),                 # dummy
        (0, 10, 1, "d1 g5l c1"),                   # XM5L, half
        (0, 10, 1, "cn g5r o1 g5r cn"),            # XM5R, both halves
        (0, 10, 1, "c1 g5l d1"),                   # XM5L, half
        (0, 10, 1, "vss vss vss"),                 # dummy
        (0, .42, .15, "oa pd vss pd o1"),          # XPD2, XPD3
        (0, .42, .15, "pdb pd vss"),               # XNI
        (1, 8, .5, "vss c1 g5l c1 vss"),           # XMAL, 2 x 8
        (1, 8, .5, "vss cnb g5r cnb vss"),         # XMAR, 2 x 8
        (1, 4.5, .5, "vss o1 oa o1 vss"),          # XM6, 2 x 4.5
        (1, 3, 8, "vc kb vss kb kb")])]),          # XMK, XMKD
    ("PC", [("p", "cs", [(1, 1, 4, "cs vc vc")])]),             # XMS, in the pair's well
    # input pair: units of 2 x 12.5/2 (source outside), row ABBA over row BAAB, dummies on cs;
    # beside the second row its cascodes (3 x 10/1, wells on x1 and x2) and the booster capacitors
    ("PA", [("p", "cs", [(1, 12.5, 2, "cs cs cs inn x1 inn cs inp x2 inp cs inp x2 inp cs inn x1 inn cs cs cs")])]),
    ("PB", [("n", "vss", [(0, 7, 7, "vss g5l vss")]),                       # XCBL gate capacitor
            ("p", "x1", [(1, 10, 1, "x1 vc d1 vc x1 vc d1")]),              # XM1C
            ("p", "cs", [(1, 12.5, 2, "cs cs cs inp x2 inp cs inn x1 inn cs inn x1 inn cs inp x2 inp cs cs cs")]),
            ("p", "x2", [(1, 10, 1, "o1 vc x2 vc o1 vc x2")]),              # XM2C
            ("n", "vss", [(0, 7, 7, "vss g5r vss")])]),                     # XCBR gate capacitor
    ("P2", [("p", "vdd", [
        (0, 8, 1, rep("ct", "ib", "cs", 16)),      # XMTC
        (0, 8, 1, rep("po", "ib", "oa", 12)),      # XM7C
        (0, 8, 1, "ibx ib ib ib ibx"),             # XMBC
        (0, 8, 1, "g5l ib bl"),                    # XMBLC
        (0, 8, 1, "br ib g5r"),                    # XMBRC
        (0, 8, 1, "kp ib kb"),                     # XMKPC
        (0, .42, .15, "pdb pd vdd pdb ib")])]),    # XPI, XPD1
    # the 2/8 units under ib: XMT 7 + 7 + 2, XM7 7 + 5, XMB, XMBL, XMBR, XMKP
    ("P3", [("p", "vdd", [(0, 2, 8, rep("vdd", "ib", "ct", 7))])]),
    ("P4", [("p", "vdd", [(0, 2, 8, rep("vdd", "ib", "ct", 7))])]),
    ("P5", [("p", "vdd", [(0, 2, 8, rep("vdd", "ib", "po", 7))])]),
    ("P6", [("p", "vdd", [(0, 2, 8, rep("po", "ib", "vdd", 5) + " ib ct ib vdd")])]),
    ("P7", [("p", "vdd", [(0, 2, 8, "bl ib vdd ib ibx ib vdd ib br"), (0, 2, 8, "kp ib vdd")])]),
]
# tracks in a fixed order: the pair's second row has the first row's order with the sides swapped,
# so inn and inp (and x1 and x2) meet the same neighbours and crossings; the pair's drain and gate
# tracks run over its whole group, so both sides have the same length of met2
ORDER = {"PA": "x1 x2 inp inn cs", "PB": "x2 x1 inn inp cs"}
FULL = {"PA": {"x1", "x2", "inn", "inp"}, "PB": {"x1", "x2", "inn", "inp"}}
# trunk side of each net joined across rows (x1, inn left and x2, inp right, mirrored; cs on both
# sides, so each input trunk lies between its own x and cs)
LEFT = "x1 inn cs vss d1 c1 vc g5l pd pdb vdd ct ibx bl kb".split()
RIGHT = "x2 inp cs cn o1 g5r oa ib po br kp".split()
ALIKE = [("x1", "x2"), ("inn", "inp")]      # trunks drawn over the same span

TAP = 0.41          # ring width (licon 0.17 + 0.12 each side)
MARGIN = 0.5        # ring to devices
PITCH = 0.5         # met2 tracks and met1 trunks: 0.3 wide, 0.2 apart
GAP = 0.6           # islands in a group
GAP_LVT = 1.0       # last regular island to the first lvt one
GAP_WELL = 1.8      # rings in different wells (n-well spacing 1.27 + 2 x 0.18)
GAP_ROW = 0.7       # rings of a row to the rings of the row below (p-tap: psdm 0.38 apart)


def snap(v):
    return round(v / 0.005) * 0.005


class Layout:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("gt_ota")
        self.idx = {k: self.ly.layer(*v) for k, v in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.idx[layer]).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    def cut(self, layer, x, y, a):
        """A square cut of side a centred on x, y."""
        x, y = snap(x), snap(y)
        self.box(layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.idx[layer]))

    def replace(self, layer, region):
        self.top.shapes(self.idx[layer]).clear()
        self.top.shapes(self.idx[layer]).insert(region)


def island(lo, x, y, W, L, seq, kind, lvt, stubs):
    """One diffusion with fingers; records (x, y bottom, net) met1 stubs; returns its right edge."""
    tok = seq.split()
    nets, gates = tok[0::2], tok[1::2]
    sd = snap(max(0.28, 0.82 - L))              # inner strip: met1 stubs 0.14 apart beside the gates
    se = max(sd, 0.29)                          # end strip: diff past poly 0.25, licon enclosure
    n = int((W - 0.29) / 0.38 + 1e-6) + 1       # contacts along a strip
    y0 = snap(y + (W - (n - 1) * 0.38) / 2)     # first contact centre
    cx = x
    for i, net in enumerate(nets):
        w = se if i in (0, len(nets) - 1) else sd
        sc = cx + w / 2
        for k in range(n):
            lo.cut("licon", sc, y0 + k * 0.38, 0.17)
            lo.cut("mcon", sc, y0 + k * 0.38, 0.17)
        lip = max(0.08, (0.37 - (n - 1) * 0.38 - 0.17) / 2)
        lo.box("li", sc - 0.085, y0 - 0.085 - lip, sc + 0.085, y0 + (n - 1) * 0.38 + 0.085 + lip)
        stubs.append((sc, y0 - 0.145, net))
        cx += w
        if i < len(gates):
            gc = cx + L / 2
            hw = max(L / 2, 0.135)
            lo.box("poly", cx, y - 0.13, cx + L, y + W + 0.13)
            lo.box("poly", gc - hw, y + W + 0.10, gc + hw, y + W + 0.50)
            lo.cut("licon", gc, y + W + 0.335, 0.17)
            lo.cut("mcon", gc, y + W + 0.335, 0.17)
            lo.box("li", gc - 0.085, y + W + 0.15, gc + 0.085, y + W + 0.52)
            stubs.append((gc, y + W + 0.19, gates[i]))
            cx += L
    lo.box("diff", x, y, cx, y + W)
    lo.box("npc", x + se + L / 2 - 0.185, y + W + 0.15, cx - se - L / 2 + 0.185, y + W + 0.52)
    if lvt:
        lo.box("lvtn", x - 0.18, y - 0.18, cx + 0.18, y + W + 0.18)
    return cx


def ring(lo, x0, y0, x1, y1, kind):
    """Tap ring around the inner box x0..x1, y0..y1, with li and met1, and its implants."""
    t = TAP
    sides = [(x0 - t, y0 - t, x0, y1 + t), (x1, y0 - t, x1 + t, y1 + t),
             (x0, y0 - t, x1, y0), (x0, y1, x1, y1 + t)]
    for s in sides:
        for layer in ("tap", "li", "m1"):
            lo.box(layer, *s)
        lo.box("nsdm" if kind == "p" else "psdm", s[0] - 0.125, s[1] - 0.125, s[2] + 0.125, s[3] + 0.125)
    for xa, ya, xb, yb in sides:                # contacts on a 0.5 um grid: shared sides agree
        vertical = xb - xa < yb - ya
        a, b = (y0, y1) if vertical else (x0, x1)
        for k in range(math.ceil((a + 0.3) / 0.5), math.floor((b - 0.3) / 0.5) + 1):
            p = ((xa + xb) / 2, k * 0.5) if vertical else (k * 0.5, (ya + yb) / 2)
            lo.cut("licon", *p, 0.17)
            lo.cut("mcon", *p, 0.17)
    lo.box("psdm" if kind == "p" else "nsdm", x0 + 0.125, y0 + 0.125, x1 - 0.125, y1 - 0.125)
    if kind == "p":
        lo.box("nwell", x0 - t - 0.18, y0 - t - 0.18, x1 + t + 0.18, y1 + t + 0.18)


def group_width(islands):
    w, prev = 0, None
    for lvt, W, L, seq in islands:
        tok = seq.split()
        sd = snap(max(0.28, 0.82 - L))
        se = max(sd, 0.29)
        w += 2 * se + (len(tok) // 2) * L + (len(tok) // 2 - 1) * sd
        if prev is not None:
            w += GAP_LVT if lvt != prev else GAP
        prev = lvt
    return snap(w)


def build():
    lo = Layout()
    rows, y = [], 0.0
    for name, groups in ROWS:
        widths = [group_width(g[2]) + 2 * (MARGIN + TAP) for g in groups]
        gaps = [GAP_WELL if "p" == a[0] == b[0] else GAP_ROW for a, b in zip(groups, groups[1:])]
        x = snap(-(sum(widths) + sum(gaps)) / 2)
        new = []                                # ring boxes: kind, net, left, right
        for g, wid, gap in zip(groups, widths, gaps + [0]):
            new.append((g[0], g[1], x, x + wid))
            x += wid + gap
        if rows:                                # share ring sides with the row below where alike
            facing = [(a, b) for a in new for b in rows[-1]["boxes"]
                      if a[2] < b[3] + GAP_WELL and b[2] < a[3] + GAP_WELL]
            if all(a[:2] == b[:2] for a, b in facing):
                y -= TAP
            else:
                y += GAP_WELL if any(a[0] == b[0] == "p" for a, b in facing) else GAP_ROW
        stubs, y_dev = [], y + TAP + MARGIN
        for (kind, net, islands), box in zip(groups, new):
            cx, prev_lvt = box[2] + TAP + MARGIN, None
            for lvt, W, L, seq in islands:
                if prev_lvt is not None:
                    cx += GAP_LVT if lvt != prev_lvt else GAP
                cx = island(lo, cx, y_dev, W, L, seq, kind, lvt, stubs)
                prev_lvt = lvt
        # tracks: one per net, above the tallest device
        nets = ORDER.get(name, "").split()
        for g in groups:
            for t in " ".join(i[3] for i in g[2]).split() + [g[1]]:
                if t not in nets:
                    nets.append(t)
        y_trk0 = y_dev + max(W for g in groups for _, W, _, _ in g[2]) + 1.0
        tracks = {n: snap(y_trk0 + k * PITCH) for k, n in enumerate(nets)}
        y_top = y_trk0 + (len(nets) - 1) * PITCH + 0.45 + TAP
        for kind, net, xa, xb in new:
            ring(lo, xa + TAP, y + TAP, xb - TAP, y_top - TAP, kind)
        rows.append(dict(name=name, stubs=stubs, tracks=tracks, boxes=new, y0=y, y1=y_top))
        y = y_top
    route(lo, rows)
    lo.replace("nwell", lo.region("nwell").merged())
    lo.replace("lvtn", lo.region("lvtn").merged().sized(200).sized(-200))
    bb = lo.top.dbbox()
    lo.box("bound", bb.left, bb.bottom, bb.right, bb.top)
    return lo


def route(lo, rows):
    xl = min(b[2] for r in rows for b in r["boxes"]) - 1.0
    xr = max(b[3] for r in rows for b in r["boxes"]) + 1.0
    # trunks: a net on two or more rows gets a met1 trunk, packed into the fewest columns
    span = {}
    for r in rows:
        for net, yt in r["tracks"].items():
            span.setdefault(net, []).append(yt)
    for a, b in ALIKE:
        lo_, hi = min(span[a] + span[b]), max(span[a] + span[b])
        span[a], span[b] = [lo_, hi], [lo_, hi]
    trunk = {}
    for side, names, x0, step in (("L", LEFT, xl, -PITCH), ("R", RIGHT, xr, PITCH)):
        cols = []
        for net in names:
            a, b = min(span[net]), max(span[net])
            k = next((i for i, c in enumerate(cols) if all(b + 1 < c0 or a - 1 > c1 for c0, c1 in c)), len(cols))
            if k == len(cols):
                cols.append([])
            cols[k].append((a, b))
            trunk.setdefault(net, []).append(x0 + k * step)
            lo.box("m1", trunk[net][-1] - 0.15, a - 0.235, trunk[net][-1] + 0.15, b + 0.235)
    missing = {n for r in rows for n in r["tracks"] if len(span[n]) > 1} - set(trunk)
    assert not missing, f"nets on several rows with no trunk side: {missing}"
    labelled = set()
    for r in rows:
        full = FULL.get(r["name"], set())
        for net, yt in r["tracks"].items():
            xs = [sx for sx, _, n in r["stubs"] if n == net]
            if net in full:
                xs += [x for b in r["boxes"] if b[1] == "cs" for x in b[2:]]
            for xt in trunk.get(net, []):
                xs.append(xt)
                lo.cut("via", xt, yt, 0.15)
            for kind, body, xa, xb in r["boxes"]:        # the ring of this net: a via where it crosses
                if body == net:
                    for xs_ in (xa + TAP / 2, xb - TAP / 2):
                        if min(xs) <= xs_ <= max(xs):
                            lo.cut("via", xs_, yt, 0.15)
            lo.box("m2", min(xs) - 0.2, yt - 0.15, max(xs) + 0.2, yt + 0.15)
            if net in PORTS and net not in labelled:
                labelled.add(net)
                xp = trunk.get(net, [min(xs)])[0]
                lo.box("m2pin", xp - 0.15, yt - 0.15, xp + 0.15, yt + 0.15)
                for layer in ("m2lbl", "m2pin"):
                    lo.top.shapes(lo.idx[layer]).insert(db.DText(net, db.DTrans(xp, yt)))
        for sx, sy, net in r["stubs"]:
            yt = r["tracks"][net]
            lo.box("m1", sx - 0.13, sy, sx + 0.13, yt + 0.16)
            lo.cut("via", sx, yt, 0.15)
    assert labelled == set(PORTS), f"ports with no track: {set(PORTS) - labelled}"


def picture(gds, png):
    """The drawn core with the kit's layer colours, and a caption line under it."""
    import os
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("default-text-size", "4")
    view.set_config("text-lazy-rendering", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    ly, top = view.cellview(0).layout(), view.cellview(0).cell
    bb = top.dbbox()
    caption = ly.layer(1000, 0)
    top.shapes(caption).insert(db.DText(f"gt_ota core as drawn, {bb.width():.0f} x {bb.height():.0f} um (make layout)",
                                        db.DTrans(bb.left, bb.bottom - 4)))
    node = lay.LayerPropertiesNode()
    node.source = "1000/0@1"
    node.frame_color = node.fill_color = 0x000000
    view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_box(db.DBox(bb.left - 2, bb.bottom - 8, bb.right + 2, bb.top + 2))
    view.save_image(png, 560, 960)


if __name__ == "__main__":
    lo = build()
    lo.ly.write(sys.argv[1])
    bb = lo.top.dbbox()
    print(f"gt_ota: {bb.width():.2f} x {bb.height():.2f} um = {bb.width() * bb.height():.0f} um^2")
    if len(sys.argv) > 2:
        picture(sys.argv[1], sys.argv[2])
