# ---------------------------------------------------------------------------
# core.py: layout of the GERCA core (main and dummy MRGC)
# ---------------------------------------------------------------------------
# klayout -zz -r layout/core.py -rd out=build/core.gds
# (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout for library SG13_dev)
#
# Floor plan (x right, y up, um):
#   npn column (10 x npn13G2) at x 0..23.35, y 0..71.1, rows 0 (top) .. 9
#   in bus left of it, gnd bus right of it, both reaching into the npn cells'
#   ends up to the emitter strips; M4 tracks over it
#   r1/r2 units and their rails above it; Ccm, Rcm, Ccd right; Cd, Rd left
#   sinks (Ms1m/Ms1d, Malc/Mped, Ralc/Rped) below left
import pya

OUT = globals().get('out', 'build/core.gds')

# sizes
NX = 10                                   # npn13G2 emitters per device
R1 = dict(w=2.0, l=9.44)                  # r1 unit, two per side
R2 = dict(w=0.5, l=5.77)                  # r2 unit, two per side
RCM = dict(w=4.0, l=1.2)
RD = dict(w=8.0, l=0.5)
RALC = dict(w=1.0, l=3.0)                 # Ralc and Rped
CCM, CD, CCD = 26.0, 30.0, 60.0           # cmim sides
WS, LS, NS_ROW, NS_ROWS = 20.0, 2.0, 20, 4  # Q1 sinks: 20u/2u units, 80 in all
WA, LA, NA = 20.0, 1.0, 6                 # Malc/Mped: 20u/1u units, 3 each

# unit orders (D: shorted dummy unit)
NPN_ROWS = ['Q1m', 'Q3m', 'Q4m', 'Q2ma', 'Q2da', 'Q2db', 'Q2mb', 'Q4d', 'Q3d', 'Q1d']
R1_ORDER = 'DABBAD'                       # r1: A R1m (outm), B R1d (outd)
R2_ORDER = 'DABBAD'                       # r2: A R2m (b1m), B R2d (b1d)
SINK_ORDER = 'ABBA' * (NS_ROW // 4)       # A Ms1m, B Ms1d
ALC_ORDER = 'AB' * (NA // 2)              # A Malc, B Mped

# layers
L = {n: (a, b) for n, a, b in [
    ('Activ', 1, 0), ('GatPoly', 5, 0), ('Cont', 6, 0), ('M1', 8, 0),
    ('V1', 19, 0), ('M2', 10, 0), ('V2', 29, 0), ('M3', 30, 0),
    ('V3', 49, 0), ('M4', 50, 0), ('V4', 66, 0), ('M5', 67, 0),
    ('TV1', 125, 0), ('TM1', 126, 0), ('TGO', 44, 0)]}
METALS = ['M1', 'M2', 'M3', 'M4', 'M5', 'TM1']
VIAS = ['V1', 'V2', 'V3', 'V4', 'TV1']
LABEL_DT = 25

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = 'sg13g2'
top = ly.create_cell('core')
lid = {n: ly.layer(a, b) for n, (a, b) in L.items()}


def snap(v):
    return round(v / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(lid[layer]).insert(pya.DBox(x1, y1, x2, y2))


_vias = {v: set() for v in VIAS}


def _spots(a, b, s, p):
    """Via positions in [a, b]: centred if one fits, else on a global pitch
    grid, so that overlapping arrays of one net give the same vias."""
    if b - a < s + p:
        return [snap((a + b - s) / 2)]
    k0 = int(-(-a // p))
    return [k * p for k in range(k0, int(b // p) + 1) if k * p + s <= b + 1e-9]


def vias(via, x1, y1, x2, y2):
    """Fill a box with vias (arrays at the large-array spacing)."""
    s, sp = (0.42, 0.42) if via == 'TV1' else (0.19, 0.29)
    for x in _spots(x1, x2, s, s + sp):
        for y in _spots(y1, y2, s, s + sp):
            _vias[via].add((round(x * 1000), round(y * 1000), round(s * 1000)))


def stack(lo, hi, x1, y1, x2, y2):
    """Metal pads lo..hi over one box, joined by via arrays (0.1 inside)."""
    a, b = METALS.index(lo), METALS.index(hi)
    for k in range(a, b + 1):
        box(METALS[k], x1, y1, x2, y2)
    for k in range(a, b):
        e = 0.42 if VIAS[k] == 'TV1' else 0.06
        vias(VIAS[k], x1 + e, y1 + e, x2 - e, y2 - e)


def label(layer, x, y, text):
    a, _ = L[layer]
    top.shapes(ly.layer(a, LABEL_DT)).insert(pya.DText(text, x, y))


_pcells = {}


def pcell(name, **p):
    key = (name, tuple(sorted(p.items())))
    if key not in _pcells:
        _pcells[key] = ly.create_cell(name, 'SG13_dev', p)
    return _pcells[key]


def place(cell, x, y):
    """Place cell with its bounding box's lower left at (x, y)."""
    bb = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - bb.left, y - bb.bottom)))
    return x - bb.left, y - bb.bottom      # the cell's origin


def um(v):
    return '%gu' % v


# --- npn column -----------------------------------------------------------
npn = pcell('npn13G2', Nx=NX, le='0.9u', we='0.07u')
NB = npn.dbbox()
PITCH = NB.height()                        # cells abut in y
oy = {}
for r, name in enumerate(NPN_ROWS):
    ox, oy[name] = place(npn, 0.0, (len(NPN_ROWS) - 1 - r) * PITCH)
COL_W, COL_H = NB.width(), len(NPN_ROWS) * PITCH
EX1, EX2 = ox - 0.925, ox + 17.575        # emitter strip (M2) ends
TERM_Y = {'C': (1.02, 1.46), 'B': (-1.26, -1.02), 'E': (-0.785, 0.77)}
TX = [ox + 0.4 + 1.75 * k for k in range(10)]   # M4 track centres
TW = 0.6
STRAPPED = ['Q1m', 'Q1d', 'Q2ma', 'Q2da', 'Q2db', 'Q2mb']   # M3 over the emitter


def land(track, dev, term):
    """Via stack from a device terminal strip up to M4 at track x."""
    x, y = TX[track], oy[dev]
    if term == 'C':
        stack('M1', 'M3', x - 0.3, y + 1.02, x + 0.3, y + 1.46)
    elif term == 'B':
        box('M2', x - 0.3, y - 1.5, x + 0.3, y - 1.02)
        box('M3', x - 0.3, y - 1.5, x + 0.3, y - 1.02)
        vias('V1', x - 0.1, y - 1.24, x + 0.1, y - 1.04)
        vias('V2', x - 0.1, y - 1.36, x + 0.1, y - 1.16)
    elif dev not in STRAPPED:
        stack('M2', 'M3', x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    yc = y + sum(TERM_Y[term]) / 2
    vias('V3', x - 0.1, yc - 0.1, x + 0.1, yc + 0.1)
    return yc


def track(k, ys):
    box('M4', TX[k] - TW / 2, min(ys) - 0.3, TX[k] + TW / 2, max(ys) + 0.3)


# rails above the column (M3): net -> y
RAIL_Y0 = COL_H + 0.9
RAILS = {n: RAIL_Y0 + 1.4 * i for i, n in enumerate(['outm', 'outd', 'b1m', 'b1d'])}
RAIL_H = 0.8
RES_Y = RAIL_Y0 + 1.4 * len(RAILS) + 1.6   # resistor bottoms
RES_L = max(R1['l'], R2['l'])             # unit tops aligned under vcca
TOP_Y = RES_Y + RES_L + 2.4

# vb3d's jog from track 3 to track 5: between Q4m's emitter landing on
# track 5 and Q3m's base landing on track 3
VB3D_JOG_Y = oy['Q4m'] + 2.6

# track plan: (track, net, landings, extra ends)
TRACKS = [
    (0, [('Q1m', 'C'), ('Q3m', 'E')], []),
    (0, [('Q1d', 'C'), ('Q3d', 'E')], []),
    (1, [('Q1m', 'B'), ('Q4m', 'C')], [RAILS['b1m'] + RAIL_H / 2]),
    (2, [('Q3m', 'C')], [RAILS['outm'] + RAIL_H / 2]),
    (3, [('Q3m', 'B')], [TOP_Y]),                        # vb3m
    (3, [('Q3d', 'B')], [VB3D_JOG_Y]),                  # vb3d, up to its jog
    (4, [('Q4m', 'B'), ('Q4d', 'B')], [TOP_Y]),
    (5, [('Q4m', 'E'), ('Q2ma', 'C'), ('Q2mb', 'C')], []),
    (6, [('Q4d', 'E'), ('Q2da', 'C'), ('Q2db', 'C')], []),
    (7, [('Q3d', 'C')], [RAILS['outd'] + RAIL_H / 2]),
    (8, [('Q1d', 'B'), ('Q4d', 'C')], [RAILS['b1d'] + RAIL_H / 2]),
    (9, [('Q1d', 'E'), ('Q2da', 'B'), ('Q2db', 'B')], [-2.25]),
]
for k, lands, ends in TRACKS:
    track(k, [land(k, d, t) for d, t in lands] + ends)
for net in ['b1m', 'outm', 'outd', 'b1d']:
    k = {'b1m': 1, 'outm': 2, 'outd': 7, 'b1d': 8}[net]
    y = RAILS[net] + RAIL_H / 2
    vias('V3', TX[k] - 0.1, y - 0.1, TX[k] + 0.1, y + 0.1)
# vb3d: Q3d's base line leaves track 3 below Q3m's base landing, jogs on
# Metal5 over track 4 (vb4) to track 5, which is free above Q4m's emitter,
# and rises beside vb3m to the top edge: one base line per side, so that
# Q3m's base current cannot move Q3d's base
box('M5', TX[3] - TW / 2, VB3D_JOG_Y - 0.3, TX[5] + TW / 2, VB3D_JOG_Y + 0.3)
for x in [TX[3], TX[5]]:
    vias('V4', x - 0.1, VB3D_JOG_Y - 0.1, x + 0.1, VB3D_JOG_Y + 0.1)
track(5, [VB3D_JOG_Y, TOP_Y])
label('M4', TX[3], TOP_Y - 0.2, 'vb3m')
label('M4', TX[5], TOP_Y - 0.2, 'vb3d')
label('M4', TX[4], TOP_Y - 0.2, 'vb4')

# emitter straps (M3 over the emitter strip, Via2 along it)
for dev in STRAPPED:
    y = oy[dev]
    box('M3', EX1, y - 0.785, EX2, y + 0.77)
    vias('V2', EX1 + 0.1, y - 0.68, EX2 - 0.1, y + 0.66)

# --- in bus (left) and gnd bus (right) ------------------------------------
BUS_W = 10.45
# both buses reach into the npn cells' ends (no metal of theirs there), 0.925
# and 0.575 um from the emitter strips: short feeds to Q1m and the four Q2
IN_X1, IN_X2 = EX1 - 0.925 - BUS_W, EX1 - 0.925
GND_X1, GND_X2 = EX2 + 0.575, EX2 + 0.575 + BUS_W

# --- sinks, below left -----------------------------------------------------
def unit_p(l):
    return l + 1.2                         # unit pitch in x: 0.52 between actives


UNIT_P = unit_p(LS)
IND_X1, IND_X2 = IN_X1 - 3.5, IN_X1 - 1.0  # ind riser (M3)
SX0 = IND_X1 - 1.0 - NS_ROW * UNIT_P       # first unit's active left
GR_X1, GR_X2 = SX0 - 5.0, SX0 - 2.0        # gnd riser (M3)
NB_X1, NB_X2 = SX0 - 12.0, SX0 - 10.0      # nb_in riser (M2)
ROW_TOP = -9.7                             # first row's thick-oxide top
GSTRAP = (-7.0, -4.0)                      # gnd strap (M4), y
ISTRAP = (-3.0, -1.5)                      # ind strap (M4), y

nm_s = pcell('nmosHV', w=um(WS), l=um(LS), ng=1)
nm_a = pcell('nmosHV', w=um(WA), l=um(LA), ng=1)
ptap = pcell('ptap1', w='1u', l='1u')
rows = []                                  # (y bottom of active, W, order, rails)
yb = ROW_TOP - WS - 1.3
for r in range(NS_ROWS):
    rows.append((yb, WS, SINK_ORDER, {'S': (0.4, 6.2), 'A': (6.8, 13.0), 'B': (13.6, 19.6)}))
    yb -= WS + 4.5
yb -= WA - WS + 0.5
rows.append((yb, WA, ALC_ORDER, {'SA': (0.4, 4.4), 'SB': (5.0, 9.0), 'A': (9.6, 14.0), 'B': (14.6, 19.6)}))


def strip_vias(x, y1, y2):
    """Via1 column on a 0.16 um MOS strip, with the Metal1 widened."""
    box('M1', x - 0.145, y1, x + 0.145, y2)
    vias('V1', x - 0.1, y1 + 0.05, x + 0.1, y2 - 0.05)


def tie_row(ya, n, up):
    """Substrate ties (ptap1, Activ bottom at ya) under every fourth of n
    units at pitch up, joined on Metal1 to the gnd riser. With a row of ties
    above and below each 20 um wide sink row, every part of its N+ active is
    within 20 um of a tie (LU.b)."""
    for j in range(0, n, 4):
        place(ptap, SX0 + j * up + 0.3 - 0.03, ya - 0.03)
    box('M1', GR_X1 - 1.5, ya + 0.1, SX0 + n * up, ya + 0.9)
    stack('M1', 'M3', GR_X1, ya + 0.1, GR_X2, ya + 0.9)


for yb, w, order, rails in rows:
    alc = 'SA' in rails
    cell, lg = (nm_a, LA) if alc else (nm_s, LS)
    up = unit_p(lg)
    n = len(order)
    x_end = SX0 + n * up
    for i, u in enumerate(order):
        x = SX0 + i * up
        place(cell, x - 0.27, yb - 0.52)
        xs, xd = x + 0.15, x + lg + 0.53   # source, drain strips
        ry = rails['S' + u] if alc else rails['S']
        strip_vias(xs, yb + ry[0] + 0.3, yb + ry[1] - 0.3)
        strip_vias(xd, yb + rails[u][0] + 0.3, yb + rails[u][1] - 0.3)
        # gate contact past the top end; Mped's reaches one rail higher
        gtop = w + (1.95 if alc and u == 'B' else 0.95)
        box('GatPoly', x + 0.34, yb + w, x + 0.34 + lg, yb + gtop)
        for k in range(int((lg - 0.32) / 0.52) + 1):
            cx = x + 0.5 + 0.52 * k
            box('Cont', cx, yb + gtop - 0.35, cx + 0.16, yb + gtop - 0.19)
    box('TGO', SX0 - 0.27, yb - 0.52, x_end - up + lg + 0.95, yb + w + (2.3 if alc else 1.3))
    # gate rails (M1)
    if alc:
        box('M1', SX0 - 1.0, yb + w + 0.45, x_end, yb + w + 0.95)
        box('M1', SX0 - 1.0, yb + w + 1.45, x_end, yb + w + 1.95)
        label('M1', SX0 - 0.5, yb + w + 0.7, 'vctl')
        label('M1', SX0 - 0.5, yb + w + 1.7, 'vped')
    else:
        box('M1', NB_X1, yb + w + 0.45, x_end, yb + w + 0.95)
        vias('V1', NB_X1 + 0.2, yb + w + 0.5, NB_X2 - 0.2, yb + w + 0.9)
    # drain rails: in to the in bus, ind to its riser
    box('M2', SX0, yb + rails['A'][0], IN_X1 + 0.5, yb + rails['A'][1])
    box('M2', SX0, yb + rails['B'][0], IND_X2 - 0.2, yb + rails['B'][1])
    vias('V2', IND_X1 + 0.1, yb + rails['B'][0] + 0.1, IND_X2 - 0.3, yb + rails['B'][1] - 0.1)
    if alc:
        for key, rr, rx in [('SA', RALC, SX0 - 3.5), ('SB', RALC, SX0 - 6.0)]:
            ry0 = yb + rails[key][1] - rr['l'] - 0.8
            place(pcell('rppd', w=um(rr['w']), l=um(rr['l']), b='0'), rx - 0.2, ry0 - 0.61)
            box('M2', rx, yb + rails[key][0], x_end - up + lg + 0.7, yb + rails[key][1])
            vias('V1', rx + 0.1, ry0 + rr['l'] + 0.18, rx + rr['w'] - 0.1, ry0 + rr['l'] + 0.38)
            box('M1', rx + 0.2, yb - 2.2, rx + rr['w'] - 0.2, ry0 - 0.2)   # to the ties
    else:
        box('M2', GR_X1, yb + rails['S'][0], x_end, yb + rails['S'][1])
        vias('V2', GR_X1 + 0.1, yb + rails['S'][0] + 0.1, GR_X2 - 0.1, yb + rails['S'][1] - 0.1)
    tie_row(yb - 2.3, n, up)               # 0.78 um under the thick oxide
# the first row has no row above it: its own ties over it, at the same
# 0.78 um from its thick oxide
tie_row(ROW_TOP + 0.78, NS_ROW, UNIT_P)
label('M2', (NB_X1 + NB_X2) / 2, rows[0][0] + WS + 0.7, 'nb_in')
box('M2', NB_X1, rows[NS_ROWS - 1][0] + WS + 0.45, NB_X2, rows[0][0] + WS + 0.95)
box('M3', GR_X1, rows[-1][0] - 2.2, GR_X2, GSTRAP[1])
vias('V3', GR_X1 + 0.1, GSTRAP[0] + 0.1, GR_X2 - 0.1, GSTRAP[1] - 0.1)
box('M3', IND_X1, rows[-1][0] + rails['B'][0], IND_X2, ISTRAP[1])
vias('V3', IND_X1 + 0.1, ISTRAP[0] + 0.1, IND_X2 - 0.1, ISTRAP[1] - 0.1)
IN_Y1 = rows[-1][0] + rows[-1][3]['A'][0]

# --- buses ------------------------------------------------------------------
# in bus: M2+M3 full height, M4 above the straps; on M2-M4 over Q1m's row up
# to its emitter strip's end, 0.925 um from the bus
stack('M2', 'M3', IN_X1, IN_Y1, IN_X2, COL_H)
stack('M3', 'M4', IN_X1, 0.5, IN_X2, COL_H)
y = oy['Q1m']
stack('M2', 'M4', IN_X2 - 0.5, y - 2.4, EX1 + 0.175, COL_H)
label('M2', IN_X2 - 0.5, COL_H - 0.2, 'in')
for dev in ['Q2ma', 'Q2mb']:                # Q2m bases on Metal1 into the bus
    y = oy[dev]
    box('M1', IN_X2 - 2.9, y - 1.26, ox - 0.9, y - 1.02)
    box('M1', IN_X2 - 2.9, y - 1.6, IN_X2 - 0.45, y - 0.68)
    vias('V1', IN_X2 - 2.8, y - 1.55, IN_X2 - 0.55, y - 0.73)
box('M4', IN_X1, GSTRAP[0], GND_X2, GSTRAP[1])                      # gnd strap
box('M4', IND_X1, ISTRAP[0], TX[9] + TW / 2, ISTRAP[1])             # ind strap
# gnd bus: M2..M5, onto the four Q2 emitters
stack('M2', 'M5', GND_X1, GSTRAP[0], GND_X2, COL_H)
stack('M2', 'M4', EX2 - 0.325, oy['Q2mb'] - 2.4, GND_X1 + 0.5, oy['Q2ma'] + 2.4)
box('M2', GND_X1, COL_H, GND_X2, RAIL_Y0 + 2.8)                     # to Rcm
label('M2', GND_X2 - 0.5, (oy['Q2ma'] + oy['Q2mb']) / 2, 'gnd')
box('M4', SX0 - 5.0, GSTRAP[0], IN_X1, GSTRAP[1])

# --- r1/r2 units and their rails ---------------------------------------------
def rgroup(x0, r, order, nets):
    """D A B B A D units: bottoms to rails nets[A], nets[B]; tops to vcca."""
    cell = pcell('rppd', w=um(r['w']), l=um(r['l']), b='0')
    pitch = r['w'] + 1.0
    y0 = RES_Y + RES_L - r['l']            # tops level with the longest unit's
    xs = {}
    for i, u in enumerate(order):
        x = x0 + i * pitch
        place(cell, x - 0.2, y0 - 0.61)
        cx = x + r['w'] / 2
        vias('V1', cx - 0.1, y0 + r['l'] + 0.18, cx + 0.1, y0 + r['l'] + 0.38)
        if u == 'D':                       # shorted dummy: bottom to vcca on M2
            stack('M1', 'M2', cx - 0.2, y0 - 0.43, cx + 0.2, y0 - 0.13)
            box('M2', cx - 0.3, y0 - 0.43, cx + 0.3, y0 + r['l'])
            continue
        net = nets[u]
        yr = RAILS[net]
        box('M1', cx - 0.15, yr, cx + 0.15, y0 - 0.13)
        stack('M1', 'M3', cx - 0.3, yr, cx + 0.3, yr + RAIL_H)
        xs.setdefault(net, []).append(cx)
    return xs


# r1 starts left of the column (over the in bus's end) so that r1 and r2
# stay clear of Rcm on the right
R1_X0 = -6.0
R2_X0 = R1_X0 + 6 * (R1['w'] + 1.0) + 0.5
xs = rgroup(R1_X0, R1, R1_ORDER, {'A': 'outm', 'B': 'outd'})
xs.update(rgroup(R2_X0, R2, R2_ORDER, {'A': 'b1m', 'B': 'b1d'}))
tk = {'b1m': 1, 'outm': 2, 'outd': 7, 'b1d': 8}
for net, y in RAILS.items():
    x1 = min(xs[net] + [TX[tk[net]]]) - 0.3
    x2 = max(xs[net] + [TX[tk[net]]]) + 0.3
    box('M3', x1, y, x2, y + RAIL_H)
label('M3', xs['outm'][0], RAILS['outm'] + 0.4, 'outm')
label('M3', xs['outd'][0], RAILS['outd'] + 0.4, 'outd')
VCCA_Y = RES_Y + RES_L - 0.1
box('M2', R1_X0 - 0.2, VCCA_Y, R2_X0 + 6 * (R2['w'] + 1.0) - 0.8, VCCA_Y + 3.0)
label('M2', R1_X0 + 0.5, VCCA_Y + 1.5, 'vcca')

# --- capacitors ----------------------------------------------------------------
def cmim(side, x, y):
    cell = pcell('cmim', w=um(side), l=um(side))
    place(cell, x, y)
    return x, y, x + side + 1.2, y + side + 1.2   # Metal5 extent


def drop(x, y):
    """TopMetal1 down to M4 at (x, y): TopVia1, Metal5 pad, Via4."""
    box('M5', x - 0.8, y - 0.8, x + 0.8, y + 0.8)
    vias('TV1', x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    vias('V4', x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# Ccd (b1d over gnd): bottom plate merged with the gnd bus
cx1, cy1, cx2, cy2 = cmim(CCD, GND_X2 - 0.5, GSTRAP[0])
yd = oy['Q3d']
box('TM1', TX[8] - 1.0, yd - 1.0, cx1 + 2.0, yd + 1.0)
drop(TX[8], yd)
# Ccm (b1m over ccm) with Rcm to gnd
mx1, my1, mx2, my2 = cmim(CCM, GND_X2 + 2.0, cy2 + 1.8)
yd = (my1 + oy['Q1m']) / 2 + 1.0
box('TM1', TX[1] - 1.0, yd - 1.0, mx1 + 2.0, yd + 1.0)
drop(TX[1], yd)
rx, ry = GND_X1 + 1.0, RAIL_Y0 + 2.2
place(pcell('rppd', w=um(RCM['w']), l=um(RCM['l']), b='0'), rx - 0.2, ry - 0.61)
vias('V1', rx + 0.2, ry - 0.38, rx + RCM['w'] - 0.2, ry - 0.18)
box('M1', rx + 0.02, ry + RCM['l'] + 0.13, rx + RCM['w'] - 0.02, ry + RCM['l'] + 1.4)
stack('M1', 'M5', rx + 0.02, ry + RCM['l'] + 0.3, rx + RCM['w'] - 0.02, ry + RCM['l'] + 1.4)
box('M5', rx, ry + RCM['l'] + 0.3, mx1 + 1.0, ry + RCM['l'] + 1.4)
# Cd (dmp over gnd) with Rd from in; bottom plate down onto the gnd strap
dx2 = IND_X1 - 0.3
dx1, dy1, _, dy2 = cmim(CD, dx2 - CD - 1.2, GSTRAP[0] + 2.0)
box('M5', dx1, GSTRAP[0], dx2, dy1 + 0.5)
vias('V4', dx1 + 0.2, GSTRAP[0] + 0.1, dx2 - 0.2, dy1 - 0.1)
rdx, rdy = dx2 - RD['w'] - 0.5, dy2 + 3.5
place(pcell('rppd', w=um(RD['w']), l=um(RD['l']), b='0'), rdx - 0.2, rdy - 0.61)
vias('V1', rdx + 0.2, rdy + RD['l'] + 0.18, rdx + RD['w'] - 0.2, rdy + RD['l'] + 0.38)
box('M2', rdx, rdy + RD['l'] + 0.05, IN_X1 + 0.5, rdy + RD['l'] + 2.05)
sx = rdx + RD['w'] / 2
box('M1', sx - 1.0, dy2 + 0.8, sx + 1.0, rdy - 0.13)
stack('M1', 'M5', sx - 1.0, dy2 + 0.8, sx + 1.0, rdy - 0.5)
box('TM1', sx - 1.0, dy1 + 3.0, sx + 1.0, rdy - 0.5)
vias('TV1', sx - 0.21, rdy - 1.9, sx + 0.21, rdy - 1.48)

for v, spots in _vias.items():
    for x, y, w in spots:
        top.shapes(lid[v]).insert(pya.Box(x, y, x + w, y + w))
ly.write(OUT)
print('core: wrote %s, %.1f x %.1f um' % (OUT, top.dbbox().width(), top.dbbox().height()))
