# Layout of the drawn pump block (cells tunelim, cmwin, pump): kit PCells placed in rows, wired on metal.
# Run (make layout): KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r tools/layout_pump.py
#      -rd cells=tunelim,cmwin,pump -rd out=build/gds [-rd png=doc/plots/pump_layout.png]
# Written with KLayout's Python layout database (klayout.db as pya), which also runs the kit's PCells.
# Devices, sizes and nets come from the cell's SPICE (cells/CELL.spice); the placement is written below.
# Wiring: each row's upper terminals (gates, drains, resistor and capacitor tops) rise on Metal2 to
# Metal3 tracks in the channel above; lower terminals (sources, resistor and capacitor bottoms, taps,
# guard rings) fall on Metal4 to the channel below; a net in several channels, or a port, has a Metal4
# spine at the left, and a port's spine carries its label.
import os
import re
import pya

U = 1000  # dbu per um
L = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
     "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "m4pin": (50, 2), "m4txt": (50, 25),
     "nwell": (31, 0), "psd": (14, 0), "m1pin": (8, 2), "v4": (66, 0), "m5": (67, 0),
     "tv1": (125, 0), "tm1": (126, 0)}

# ---------------------------------------------------------------- placement (rows, bottom first)
# Row kinds: n (NMOS, substrate taps), p (PMOS: a well per run of equal bulk nets, each with its tap),
# r (resistors), c (MIM capacitors). Items: a device name; NAME/2 for one half of a device (two
# halves, placed A B B A: common centroid); tap (ptap to vss, or ntap to the well's net); dn / dp
# (dummy, every terminal on vss / vdd, one finger of the next device); [ ... ] a substrate guard ring
# around the items; | a new well (1.8 um of p-well between wells of different nets).
PLACE = {
    "tunelim": [
        ("n", "tap dn xa1b/2 xa2b/2 xa1/2 xa2/2 xa2/2 xa1/2 xa2b/2 xa1b/2 dn tap [ dn xac1/2 xac2/2 xac2/2 xac1/2 dn ] tap "
              "xat xbt xac6 xbc6 tap xah1 xbh1 tap xah2 xbh2 xai2 xbi2 tap xao2 xao4 xbo2 xbo4 xnb1 xnb tap "
              "[ dn xbc1/2 xbc2/2 xbc2/2 xbc1/2 dn ] tap"),
        ("p", "tap dp xa3b/2 xa4b/2 xa3/2 xa4/2 xa4/2 xa3/2 xa4b/2 xa3b/2 dp tap dp xac3 xac4 xac5 dp tap xai1 xao1 xao3 "
              "dp xbc3 xbc4 xbc5 dp tap xbi1 xbo1 xbo3 xpb tap xb1b xb2b xb3b xb4b tap"),
        ("p", "xb1 tap | xb2 tap | xb3 tap | xb4 tap"),
        ("r", "xra1 xra1s xra4 xra4s xra3 xra3s xra2 xra2s xrb1 xrb1s xrb4 xrb4s xrb3 xrb3s xrb2 xrb2s"),
    ],
    "cmwin": [
        ("n", "tap xu3 xu4 xd3 xd4 xp3 xp4 tap xih1n xil1n xnh3 xnh4 xoh2 xnl3 xnl4 xol2 tap xie2 xen1 tap"),
        ("p", "tap xu1 xu2 xd1 xd2 xp1 xp2 tap xih1p xil1p xnh1 xnh2 xoh1 xnl1 xnl2 xol1 tap xie1 xhoff xloff tap"),
        ("n", "tap [ dn xh1/2 xh2/2 xh2/2 xh1/2 dn ] tap xth xtl xh6 xl6 tap [ dn xl1/2 xl2/2 xl2/2 xl1/2 dn ] tap "
              "xnb xnb1 tap dn xbsn/2 xbhn/2 xbln/2 xbln/2 xbhn/2 xbsn/2 dn tap "
              "dn xfsn/2 xfhn/2 xfln/2 xfln/2 xfhn/2 xfsn/2 dn tap"),
        ("p", "tap xh5 xl5 dp xh3 xh4 xl4 xl3 dp tap xpb tap dp xbsp/2 xbhp/2 xblp/2 xblp/2 xbhp/2 xbsp/2 dp tap "
              "dp xfsp/2 xfhp/2 xflp/2 xflp/2 xfhp/2 xfsp/2 dp tap"),
        ("r", "xrs1 xrh1 xrl1 xrl2 xrh2 xrs2"),
    ],
    "pump": [
        ("n", "tap xscdp xscdn xncp xncn xicn tap xie2 xif2 xfns tap dn xnu/2 xndn/2 xndn/2 xnu/2 dn tap "
              "dn xnd xfpb xfp dn tap xsnu xsnd xsnr tap dn xo3 xo4 dn tap xmr tap xnb xnb2 tap "
              "xit0n xit1n xit2n xit3n tap xenn tap dn xce3 xce4 dn xce5 xci2 tap"),
        ("n", "tap xsa1 xsb1 xsa2 xsb2 tap xsa3n xsb3n xsa4n xsb4n tap xncu tap dn xan3 xan4 dn xan5 tap "
              "dn xap1/2 xap2/2 xap2/2 xap1/2 dn xapt xaps tap xap6 xap6s tap dn xaq3 xaq4 dn xaq5 xaqo tap"),
        ("p", "tap xsccp xscup xscun xsccn xpcp xpcn tap dp xpu/2 tap xpd/2 tap xp0/2 tap xp0/2 tap xpd/2 tap xpu/2 dp tap "
              "xpcu tap xtl0 xtl1 xtl2 xtl3 tap xts0 xts1 xts2 xts3 tap xsu xsd tap xsp0 xsp1 tap xp1 tap"),
        ("p", "tap xsa3p xsb3p xsa4p xsb4p tap xicu xie1 xif1 xfpu xfnb tap xpbt xpt dp xo1 xo2 dp tap "
              "xit0p xit1p xit2p xit3p tap dp xan1 xan2 dp tap xant tap xan6 tap xap3 xap4 xap5 xapo tap "
              "xaqt xaqs tap dp xaq1/2 xaq2/2 xaq2/2 xaq1/2 dp tap xaq6 tap xaq6s tap xenp tap "
              "dp xce1/2 xce2/2 xce2/2 xce1/2 dp xcet xce6 xci1 tap | xfn tap"),
        ("r", "xrr xrc1 xrc2 xrc3 xrc4 xrc5 xrc6 xrc7 xrc8 xrc9 xrc10"),
        ("c", "xcbp xcbn xcc xcgn xcgp xccr"),
        ("c", "xccn xcdn xccp xccq xcdp"),
    ],
}


def parse_cell(path, name):
    """Devices of subcircuit NAME: {dev: (model, nets, params)} and its ports."""
    devs, ports, inside = {}, [], False
    text = open(path).read().replace("\n+", " ")
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        tok = line.split()
        if tok[0].lower() == ".subckt" and tok[1] == name:
            ports, inside = tok[2:], True
        elif tok[0].lower() == ".ends":
            inside = False
        elif inside and tok[0][0].lower() == "x":
            p = dict(t.split("=") for t in tok if "=" in t)
            nets = [t for t in tok[1:] if "=" not in t]
            devs[tok[0]] = (nets[-1], nets[:-1], p)
    if not ports:
        raise SystemExit("layout_pump: no subcircuit %s in %s" % (name, path))
    return devs, ports


def um(s):
    s = str(s).strip().lower()
    m = re.match(r"^([-+0-9.e]+)([a-z]*)$", s)
    v = float(m.group(1))
    return v * {"": 1e6, "u": 1, "n": 1e-3, "m": 1e3, "p": 1e-6}[m.group(2)[:1]]


class Block:
    """Draws into one cell; every coordinate in um, shifted by (ox, oy)."""

    def __init__(self, ly, cell):
        self.ly, self.cell, self.ox, self.oy = ly, cell, 0.0, 0.0
        self.li = {k: ly.layer(*v) for k, v in L.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1, y0, y1 = x0 + self.ox, x1 + self.ox, y0 + self.oy, y1 + self.oy
        self.cell.shapes(self.li[layer]).insert(pya.Box(round(x0 * U), round(y0 * U), round(x1 * U), round(y1 * U)))

    def sq(self, layer, x, y, h):
        self.box(layer, x - h, y - h, x + h, y + h)

    def via(self, kind, x, y):
        self.sq(kind, x, y, 0.095)

    def pcell(self, name, **p):
        c = self.ly.create_cell(name, "SG13_dev", p)
        if c is None:
            raise SystemExit("layout_pump: PCell %s not found" % name)
        self.cell.insert(pya.CellInstArray(c.cell_index(), pya.Trans(round(self.ox * U), round(self.oy * U))))
        return c

    def shapes_of(self, c, layer):
        out = []
        it = c.begin_shapes_rec(self.li[layer])
        while not it.at_end():
            if not it.shape().is_text():
                bb = it.shape().bbox().transformed(it.trans())
                out.append((bb.left / U, bb.bottom / U, bb.right / U, bb.top / U))
            it.next()
        return out

    def stack_down(self, x, y):
        """Metal1 pad up to Metal4 at (x, y)."""
        for m in ("m1", "m2", "m3", "m4"):
            self.sq(m, x, y, 0.2)
        for v in ("v1", "v2", "v3"):
            self.via(v, x, y)


def mos(b, model, w, l, ng, nets):
    """One transistor, active's lower left at the origin: (terminals, width, finger width)."""
    c = b.pcell("pmos" if "pmos" in model else "nmos", w="%.3fu" % w, l="%.3fu" % l, ng=ng)
    wf = w / ng
    strips = sorted({round((s[0] + s[2]) / 2, 3) for s in b.shapes_of(c, "m1") if s[3] - s[1] > 0.2})
    right = max(p[2] for p in b.shapes_of(c, "poly"))
    d, g, s = nets[0], nets[1], nets[2]
    # gate: poly bar above the active joining the fingers; contact, pad and via at the left
    cy = wf + 0.33
    b.box("poly", 0, wf + 0.18, right, wf + 0.48)
    gx = strips[0]
    b.sq("cont", gx, cy, 0.08)
    b.sq("m1", gx, cy, 0.15)
    b.via("v1", gx, cy)
    b.sq("m2", gx, cy, 0.15)
    # drains (odd strips): vias at their tops, joined on Metal2
    ds = strips[1::2]
    for xd in ds:
        b.box("m1", xd - 0.15, wf - 0.3, xd + 0.15, wf)
        b.via("v1", xd, wf - 0.15)
    b.box("m2", ds[0] - 0.15, wf - 0.3, ds[-1] + 0.15, wf)
    # sources (even strips): down to a Metal1 strap, stacked to Metal4 at the left
    ss = strips[0::2]
    for xs in ss:
        b.box("m1", xs - 0.08, -0.4, xs + 0.08, 0.05)
    b.box("m1", ss[0] - 0.2, -0.75, ss[-1] + 0.2, -0.35)
    b.stack_down(ss[0], -0.55)
    terms = [(gx, cy, True, g), (ds[-1], wf - 0.15, True, d), (ss[0], -0.55, False, s)]
    return terms, max(strips[-1] + 0.15, right), wf + 0.48


def res(b, model, w, l, nets):
    b.pcell(model, w="%.3fu" % w, l="%.3fu" % l)
    xm = w / 2
    b.sq("m1", xm, l + 0.28, 0.15)
    b.via("v1", xm, l + 0.28)
    b.sq("m2", xm, l + 0.28, 0.15)
    b.stack_down(xm, -0.28)
    return [(xm, l + 0.28, True, nets[0]), (xm, -0.28, False, nets[1])], w, l + 0.45


def cap(b, w, l, nets):
    """MIM capacitor: top plate (first net) out through TopMetal1 above it, down to Metal2; bottom plate
    (Metal5) through a tab below it, down to Metal4."""
    b.pcell("cmim", w="%.3fu" % w, l="%.3fu" % l)
    xm = w / 2
    yt = l + 2.1
    b.box("tm1", xm - 0.9, l - 1.0, xm + 0.9, l + 3.0)
    b.sq("tv1", xm, yt, 0.21)
    b.box("m5", xm - 0.6, yt - 0.6, xm + 0.6, yt + 0.6)
    b.via("v4", xm, yt)
    for m in ("m4", "m3", "m2"):
        b.sq(m, xm, yt, 0.2)
    b.via("v3", xm, yt)
    b.via("v2", xm, yt)
    b.box("m5", xm - 0.3, -1.8, xm + 0.3, -0.3)
    b.via("v4", xm, -1.3)
    b.sq("m4", xm, -1.3, 0.2)
    return [(xm, yt, True, nets[0]), (xm, -1.3, False, nets[1])], w, l + 3.0


def guard(b, xa, xb, ht):
    """Substrate (p+) guard ring around x xa..xb, from below the source straps to above the gates."""
    x0, y0, x1, y1 = xa - 1.2, -1.6, xb + 1.2, ht + 1.0
    for (a0, b0, a1, b1) in ((x0, y0, x1, y0 + 0.5), (x0, y1 - 0.5, x1, y1),
                             (x0, y0, x0 + 0.5, y1), (x1 - 0.5, y0, x1, y1)):
        b.box("activ", a0, b0, a1, b1)
        b.box("psd", a0 - 0.1, b0 - 0.1, a1 + 0.1, b1 + 0.1)
        b.box("m1", a0 + 0.05, b0 + 0.05, a1 - 0.05, b1 - 0.05)
        horiz = a1 - a0 > b1 - b0
        n = int(((a1 - a0) if horiz else (b1 - b0)) / 0.5)
        for k in (range(1, n) if horiz else range(2, n - 1)):
            cx = a0 + 0.5 * k if horiz else (a0 + a1) / 2
            cy = (b0 + b1) / 2 if horiz else b0 + 0.5 * k
            b.sq("cont", cx, cy, 0.08)
    b.stack_down(x0 + 0.25, y0 + 0.25)
    return (x0 + 0.25, y0 + 0.25, False, "vss")


def tap(b, kind, net):
    """A 1 um square substrate tap (kit PCell) or well tap (drawn: n+ active, no buried layer)."""
    if kind == "ptap1":
        b.pcell(kind, w="1u", l="1u")
    else:
        b.box("activ", 0, 0, 1, 1)
        for cx in (0.29, 0.71):
            for cy in (0.29, 0.71):
                b.sq("cont", cx, cy, 0.08)
        b.box("m1", 0.1, 0.1, 0.9, 0.9)
    b.stack_down(0.5, 0.5)
    return [(0.5, 0.5, False, net)], 1.0, 1.0


def draw_row(ly, name, k, kind, spec, devs, used):
    """One row in its own cell: (cell, terminals, top)."""
    cell = ly.create_cell("%s_row%d" % (name, k))
    b = Block(ly, cell)
    items = spec.split()
    terms, top, x, wells = [], 0.0, 0.0, []

    def near(i, test):
        """test() of the nearest item in the same well group (between '|' marks), ahead first."""
        lo = max([j for j in range(i) if items[j] == "|"], default=-1)
        hi = min([j for j in range(i, len(items)) if items[j] == "|"], default=len(items))
        for j in list(range(i + 1, hi)) + list(range(i - 1, lo, -1)):
            r = test(items[j])
            if r:
                return r
        raise SystemExit("layout_pump: nothing near item %d of row %d" % (i, k))

    ring = None
    for i, it in enumerate(items):
        if it == "|":  # wells of different nets: 1.8 um of p-well between them
            x += 2.4
            continue
        if it == "[":  # a substrate guard ring around the items up to "]"
            x += 1.6
            ring = (x, len(terms), top)
            top = 0.0
            continue
        if it == "]":
            b.ox = 0
            xa, xb, ht = ring[0], x - 0.8, top
            terms.append(guard(b, xa, xb, ht))
            top = max(ring[2], top + 1.05)
            x += 1.6
            ring = None
            continue
        b.ox = x
        if it == "tap":
            if kind == "n":
                net = "vss"
            else:
                net = near(i, lambda s: devs[s.split("/")[0]][1][3] if s.split("/")[0] in devs
                           else ("vdd" if s == "dp" else None))
            t, wd, h = tap(b, "ptap1" if kind == "n" else "ntap1", net)
            wnet = net
        elif it in ("dn", "dp"):
            ref = near(i, lambda s: s.split("/")[0] if s.split("/")[0] in devs else None)
            model, nets, p = devs[ref]
            ng = int(p.get("ng", 1))
            rail = "vss" if it == "dn" else "vdd"
            t, wd, h = mos(b, "sg13_lv_" + ("nmos" if it == "dn" else "pmos"), um(p["w"]) / ng, um(p["l"]), 1,
                           [rail] * 4)
            wnet = rail
        else:
            nm, half = it.split("/")[0], it.endswith("/2")
            model, nets, p = devs[nm]
            used[nm] = used.get(nm, 0) + (0.5 if half else 1)
            w, l, ng = um(p["w"]), um(p["l"]), int(p.get("ng", 1))
            if half:
                w, ng = w / 2, (ng // 2 if ng % 2 == 0 else ng)
            if "mos" in model:
                t, wd, h = mos(b, model, w, l, ng, nets)
                wnet = nets[3]
            elif model == "cap_cmim":
                t, wd, h = cap(b, w, l, nets)
                wnet = None
            else:
                t, wd, h = res(b, model, w, l, nets)
                wnet = None
        terms += [(tx + x, ty, up, n) for tx, ty, up, n in t]
        top = max(top, h)
        wells.append((x, x + wd, wnet))
        x += wd + {"r": 1.2, "c": 2.0}.get(kind, 0.8)
    if kind == "p":
        b.ox = 0
        runs = []
        for w0, w1, net in wells:
            if runs and runs[-1][2] == net and w0 - runs[-1][1] < 1.0:
                runs[-1] = (runs[-1][0], w1, net)
            else:
                runs.append((w0, w1, net))
        hw = max(1.0, top - 0.48)
        for w0, w1, net in runs:
            b.box("nwell", w0 - 0.31, -0.31, w1 + 0.31, hw + 0.31)
    return cell, terms, top


def build(ly, name, src):
    devs, ports = parse_cell(src, name)
    top = ly.create_cell(name)
    used, rows = {}, []
    for k, (kind, spec) in enumerate(PLACE[name]):
        rows.append(draw_row(ly, name, k, kind, spec, devs, used))
    missing = [d for d in devs if used.get(d) != 1]
    if missing:
        raise SystemExit("layout_pump: %s: devices not placed once: %s" % (name, " ".join(missing)))
    # channels: channel k lies under row k and over row k-1
    nrow = len(rows)
    chan = [[] for _ in range(nrow + 1)]  # (x, y_rel, up, net, row)
    for r, (cell, terms, h) in enumerate(rows):
        for tx, ty, up, net in terms:
            chan[r + 1 if up else r].append((tx, ty, up, net, r))
    order = lambda n: (n not in ("vdd", "vss"), n)
    cnets = [sorted({t[3] for t in c}, key=order) for c in chan]
    pitch, margin, spitch = 0.6, 0.9, 1.2  # track pitch, channel margin, spine pitch (less coupling)
    y = 0.0
    chan_y, row_y = [], []
    for k in range(nrow + 1):
        chan_y.append([y + margin + pitch * i for i in range(len(cnets[k]))])
        y += 2 * margin + pitch * max(len(cnets[k]) - 1, 0)
        if k < nrow:
            y += 2.0 if PLACE[name][k][0] == "c" or "[" in PLACE[name][k][1] else 0.8  # below the lowest pads
            row_y.append(y)
            y += rows[k][2] + 0.2
    b = Block(ly, top)
    for r, (cell, terms, h) in enumerate(rows):
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(0, round(row_y[r] * U))))
    # spines: nets in more than one channel, and ports
    allnets = sorted({n for c in cnets for n in c}, key=order)
    multi = [n for n in allnets if sum(n in c for c in cnets) > 1 or n in ports]
    for p in ports:
        if p not in allnets:
            raise SystemExit("layout_pump: %s: port %s has no terminal" % (name, p))
    # ports: spines at the left; any other net in several channels: a Metal4 jumper near its
    # terminals, in a gap that no terminal of a crossed row, no stub of a crossed channel and no
    # other jumper uses (or a spine, where none is free or a capacitor row lies between)
    spines = [n for n in multi if n in ports]
    spx = {n: -1.0 - spitch * i for i, n in enumerate(reversed(spines))}
    rowocc = [[t[0] for t in terms if not t[2]] for cell, terms, h in rows]  # Metal4 in a row: lower terminals
    chanocc = [[t[0] for t in rows[k][1] if not t[2]] if k < nrow else [] for k in range(nrow + 1)]
    xmax = max(t[0] for cell, terms, h in rows for t in terms)
    jumpers = []
    for net in multi:
        if net in spx:
            continue
        cs = [k for k in range(nrow + 1) if net in cnets[k]]
        lo, hi = min(cs), max(cs)
        xs = [t[0] for k in cs for t in chan[k] if t[3] == net]
        target, found = round(sum(xs) / len(xs) / 0.05) * 0.05, None
        if all(PLACE[name][r][0] != "c" for r in range(lo, hi)):
            for j in range(4000):
                x = round(target + (0.05 * ((j + 1) // 2)) * (1 if j % 2 else -1), 3)
                if not 0.5 <= x <= xmax:
                    continue
                if any(abs(x - o) < 0.56 for r in range(lo, hi) for o in rowocc[r]):
                    continue
                if any(abs(x - o) < 0.51 for k in range(lo, hi + 1) for o in chanocc[k]):
                    continue
                if any(abs(x - xj) < 0.51 and lj <= hi and lo <= hj for xj, lj, hj in jumpers):
                    continue
                found = x
                break
        if found is None:
            spx[net] = min([spx[n] for n in spines], default=-1.0 + spitch) - spitch
            spines.append(net)
        else:
            spx[net] = found
            jumpers.append((found, lo, hi))
    span = {}
    for k, c in enumerate(chan):
        for i, net in enumerate(cnets[k]):
            ty = chan_y[k][i]
            xs = [t[0] for t in c if t[3] == net]
            if net in spx:
                xs.append(spx[net])
                b.via("v3", spx[net], ty)
                lo, hi = span.get(net, (ty, ty))
                span[net] = (min(lo, ty), max(hi, ty))
            b.box("m3", min(xs) - 0.15, ty - 0.15, max(max(xs) + 0.15, min(xs) + 0.45), ty + 0.15)  # area
            for tx, tyr, up, n, r in c:
                if n != net:
                    continue
                yt = tyr + row_y[r]
                if up:  # Metal2 from the terminal up to the track
                    b.box("m2", tx - 0.15, yt - 0.15, tx + 0.15, ty + 0.15)
                    b.via("v2", tx, ty)
                else:  # Metal4 from the terminal down to the track
                    b.box("m4", tx - 0.15, ty - 0.15, tx + 0.15, yt + 0.2)
                    b.via("v3", tx, ty)
    for net, (lo, hi) in span.items():
        xs = spx[net]
        b.box("m4", xs - 0.15, lo - 0.15, xs + 0.15, max(hi + 0.15, lo + 0.6))
        if net in ports:
            b.box("m4pin", xs - 0.15, lo - 0.15, xs + 0.15, lo + 0.15)
            top.shapes(b.li["m4txt"]).insert(pya.Text(net, pya.Trans(round(xs * U), round(lo * U))))
    return top


def main():
    root = os.getcwd()
    cells = [c for c in globals().get("cells", "tunelim").split(",") if c]
    out = globals().get("out", "build/gds")
    os.makedirs(out, exist_ok=True)
    for name in cells:
        ly = pya.Layout()
        ly.dbu = 0.001
        top = build(ly, name, os.path.join(root, "cells", name + ".spice"))
        # the PCells become plain cells, so the GDS reads without the kit's libraries
        ly.cleanup()
        path = os.path.join(out, name + ".gds")
        ly.write(path)
        print("layout_pump: wrote %s (%.1f x %.1f um)" % (path, top.bbox().width() / U, top.bbox().height() / U))
    png = globals().get("png")
    if png:
        snapshot(os.path.join(out, cells[-1] + ".gds"), png)


def snapshot(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 700)
    print("layout_pump: wrote %s" % png)


try:
    main()
except SystemExit as e:  # klayout returns 0 on SystemExit: leave with 1
    print(e, flush=True)
    os._exit(1)
except Exception:
    import traceback
    traceback.print_exc()
    os._exit(1)
