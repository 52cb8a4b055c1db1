import os

import pya

# DEVICE SIZES
# w and l in um, ng fingers, as in the la subcircuit
SIZES = {
    'xrt1': (2.0, 13.07), 'xrt2': (2.0, 13.07),
    'xrtap': (0.5, 71.55),
    'xctap': (25.8, 25.8),
    'xm1a': (20, 0.13, 8), 'xm1b': (20, 0.13, 8), 'xm1t': (260, 0.5, 10),
    'xr1a': (0.5, 46.8), 'xr1b': (0.5, 46.8),
    'xc1a': (2.71, 6.04), 'xc1b': (2.71, 6.04),
    'xm2a': (26, 0.13, 10), 'xm2b': (26, 0.13, 10), 'xm2t': (432, 0.5, 12),
    'xr2a': (0.75, 43), 'xr2b': (0.75, 43),
    'xc2a': (3.08, 6.85), 'xc2b': (3.08, 6.85),
    'xm3a': (40, 0.13, 16), 'xm3b': (40, 0.13, 16), 'xm3t': (630, 0.5, 18),
    'xr3a': (1.1, 45.02), 'xr3b': (1.1, 45.02),
    'xc3a': (3.81, 8.45), 'xc3b': (3.81, 8.45),
    'xcb': (10, 10),
    'xmfa1': (0.15, 2, 1), 'xmfa2': (0.15, 58, 1), 'xmfb1': (0.15, 2, 1), 'xmfb2': (0.15, 58, 1),
    'xcf': (25.8, 25.8),
    'xmpa': (16, 1, 4), 'xmpb': (16, 1, 4), 'xmpt': (12, 0.5, 2),
    'xrpa': (0.5, 37), 'xrpb': (0.5, 37),
    'xcp': (10, 10),
    'xmoa': (8, 0.2, 4), 'xmob': (8, 0.2, 4), 'xmot': (30, 0.5, 4),
}

# Tail currents at the fast corner in mA; drain wires carry half of each at 1 mA/um
TAIL_FAST = {1: 1.35, 2: 2.1, 3: 3.15}

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'build', 'layout', 'la.gds')

# LAYERS
LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'NWell': (31, 0),
    'Metal1': (8, 0), 'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0),
    'Metal3': (30, 0), 'Via3': (49, 0), 'Metal4': (50, 0), 'Via4': (66, 0),
    'Metal5': (67, 0), 'TopVia1': (125, 0), 'TopMetal1': (126, 0),
}
METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5', 'TopMetal1']
CUTS = ['Via1', 'Via2', 'Via3', 'Via4', 'TopVia1']

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
top = layout.create_cell('la')
index = {name: layout.layer(*ld) for name, ld in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(index[layer]).insert(box)
    return box


def hwire(layer, x1, x2, y, width):
    return rect(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width):
    return rect(layer, x - width / 2, y1, x + width / 2, y2)


def cut_array(layer, x1, y1, x2, y2, size, space):
    count = lambda length, gap: max(1, int((length + gap + 1e-6) // (size + gap)))
    nx, ny = count(x2 - x1, space), count(y2 - y1, space)
    space_x = space
    if nx > 3 and ny > 3 and layer != 'TopVia1':
        space_x = 0.29
        nx = count(x2 - x1, space_x)
    x0 = (x1 + x2) / 2 - (nx * size + (nx - 1) * space_x) / 2
    y0 = (y1 + y2) / 2 - (ny * size + (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x = snap(x0 + i * (size + space_x))
            y = snap(y0 + j * (size + space))
            rect(layer, x, y, x + size, y + size)


def stack(x, y, low, high, width=0.3, height=0.3):
    """Vias from metal level low to high (1 is Metal1, 6 TopMetal1) over a via area centred at x, y."""
    if high >= 6:
        width, height = max(width, 0.42), max(height, 0.42)
    x1, y1, x2, y2 = x - width / 2, y - height / 2, x + width / 2, y + height / 2
    for level in range(low, high + 1):
        grow = max(0.05, (0.4 - width) / 2, (0.4 - height) / 2) if level > 1 else 0.05
        if level == 5 and high >= 6:
            grow = 0.1
        if level == 6:
            grow = max(0.42, (1.64 - width) / 2, (1.64 - height) / 2)
        rect(METALS[level - 1], x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    for level in range(low, high):
        if level == 5:
            cut_array('TopVia1', x1, y1, x2, y2, 0.42, 0.42)
        else:
            cut_array(CUTS[level - 1], x1, y1, x2, y2, 0.19, 0.22)


def poly_contact_row(xs, y):
    for x in xs:
        rect('Cont', x - 0.08, y, x + 0.08, y + 0.16)


def label(layer, x, y, name, width=0.2, height=0.2):
    number = LAYERS[layer][0]
    pin = layout.layer(number, 2)
    top.shapes(pin).insert(pya.DBox(snap(x - width / 2), snap(y - height / 2), snap(x + width / 2), snap(y + height / 2)))
    top.shapes(pin).insert(pya.DText(name, pya.DTrans(pya.DVector(snap(x), snap(y)))))


def place(kind, params, x, y, rotation=0):
    cell = layout.create_cell(kind, 'SG13_dev', params)
    trans = pya.DTrans(rotation, False, pya.DVector(snap(x), snap(y)))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def shapes(layer):
        boxes = []
        shape_iter = cell.begin_shapes_rec(index[layer])
        while not shape_iter.at_end():
            if not shape_iter.shape().is_text():
                boxes.append(trans * shape_iter.shape().dbbox().transformed(shape_iter.dtrans()))
            shape_iter.next()
        unique = {(b.left, b.bottom, b.right, b.top): b for b in boxes}
        return sorted(unique.values(), key=lambda b: (b.left, b.bottom))

    return shapes


def um(value):
    return '%gu' % value


def mos(name, x, y, kind='nmos'):
    w, l, ng = SIZES[name]
    shapes = place(kind, {'w': um(w), 'l': um(l), 'ng': ng}, x, y)
    strips = [b for b in shapes('Metal1')]
    gates = [b for b in shapes('GatPoly')]
    active = shapes('Activ')
    box = active[0]
    for b in active:
        box = box + b
    return strips, gates, box


def resistor(name, x, y, length=None, kind='rsil'):
    w, l = SIZES[name]
    shapes = place(kind, {'w': um(w), 'l': um(length or l)}, x, y)
    pads = shapes('Metal1')
    return pads[0], pads[-1]


def capacitor(name, x, y):
    w, l = SIZES[name]
    place('cmim', {'w': um(w), 'l': um(l)}, x, y)
    return pya.DBox(x, y, x + w, y + l)


# FLOORPLAN LEVELS
RAIL = 6.0                      # vss rail, 1 mA/um for the whole block at the fast corner
Y_T0 = RAIL + 1.6               # tail active bottom
TAIL_FINGER = max(SIZES[n][0] / SIZES[n][2] for n in ('xm1t', 'xm2t', 'xm3t', 'xmot', 'xmpt'))
Y_TB0 = snap(Y_T0 + TAIL_FINGER + 0.3)
Y_TB1 = Y_TB0 + 1.0             # tail bar
Y_P0 = Y_TB1 + 0.3              # pair active bottom
ROW_PITCH = 1.0                 # gate rows of a and b, apart against coupling
PAIR_FINGER = max(SIZES[n][0] / SIZES[n][2] for n in ('xm1a', 'xm2a', 'xm3a', 'xmoa'))
ROW_TOP = snap(Y_P0 + PAIR_FINGER + 0.4 + ROW_PITCH)
Y_TA = ROW_TOP + 0.6            # stage inputs and outputs, in_a and out_b
Y_TB = Y_TA + 2.2               # in_b and out_a, apart against coupling
CAP_MAX = max(SIZES[n][1] for n in ('xc1a', 'xc2a', 'xc3a'))
Y_CM = Y_TB + 1.05              # Miller capacitor MIM bottom
Y_R = snap(Y_CM + CAP_MAX + 1.5)    # load resistor bottoms
CHAIN = SIZES['xmfb1'][1] + SIZES['xmfb2'][1] + 2.0
Y_VDD = snap(max(Y_R + max(SIZES[n][1] for n in ('xr1a', 'xr2a', 'xr3a', 'xrpa')), Y_TB + CHAIN) + 1.5)
VDD_RAIL = 6.0
Y_IBIAS = Y_T0 - 0.32           # gate line of every tail
Y_LO, Y_HI = RAIL + 0.4, RAIL + 1.0     # injection gate lines
LINE = 0.3                      # signal wires


def drain_width(k):
    """Drain wire width for half the fast-corner tail current at 1 mA/um."""
    return max(LINE, snap(TAIL_FAST[k] / 2))


TAILS = []


def tail(name, centre):
    """Tail device with its gate row on ibias below and its sources strapped to the vss rail."""
    w, l, ng = SIZES[name]
    strips, gates, box = mos(name, centre - (ng * (l + 0.38) + 0.3) / 2, Y_T0)
    TAILS.append(box)
    finger = box.height()
    rect('GatPoly', gates[0].left, Y_T0 - 0.48, gates[-1].right, Y_T0 - 0.1)
    poly_contact_row([g.center().x for g in gates], Y_IBIAS - 0.08)
    for i, s in enumerate(strips):
        if i % 2 == 0:
            rect('Metal1', s.left - 0.025, Y_T0 + 0.1, s.right + 0.025, Y_T0 + finger * 0.45 + 0.05)
            cut_array('Via1', s.left - 0.015, Y_T0 + 0.15, s.right + 0.015, Y_T0 + finger * 0.45, 0.19, 0.22)
        else:
            rect('Metal1', s.left, Y_T0 + finger - 0.01, s.right, Y_TB0 + 0.2)
    rect('Metal2', box.left, 0, box.right, Y_T0 + finger * 0.45 + 0.05)
    return box


def pair(names, x, dummies, lower, strap):
    """Interdigitated pair on one diffusion over its tail: sources to the tail bar, drains to two
    Metal2 straps, gates of device a on the lower row and of device b on the upper row."""
    a, b = names
    w, l, ng_side = SIZES[a]
    assert SIZES[b] == SIZES[a] and ng_side % 2 == 0
    drains = ng_side // 2
    order = ('abba' * drains)[:2 * drains]
    gates_total = 2 * ng_side + 2 * dummies
    finger = w / ng_side
    shapes = place('nmos', {'w': um(finger * gates_total), 'l': um(l), 'ng': gates_total}, x, Y_P0)
    strips, gates = shapes('Metal1'), shapes('GatPoly')
    y1 = Y_P0 + strips[0].height()
    owner = {}
    for i, device in enumerate(order):
        owner[dummies + 2 * i] = device
        owner[dummies + 2 * i + 1] = device

    # sources and dummies to the tail bar
    drain_strips = {dummies + 1 + 2 * i: order[i] for i in range(2 * drains)}
    for i, s in enumerate(strips):
        if i not in drain_strips:
            rect('Metal1', s.left, Y_TB1 - 0.1, s.right, Y_P0 + 0.01)
    for g in (gates[:dummies] + gates[len(gates) - dummies:]):
        c = g.center().x
        rect('GatPoly', g.left, Y_TB1 - 0.3, g.right, Y_P0)
        rect('GatPoly', c - 0.15, Y_TB1 - 0.3, c + 0.15, Y_TB1)
        rect('Cont', c - 0.08, Y_TB1 - 0.23, c + 0.08, Y_TB1 - 0.07)

    # drain straps, as far apart as the diffusion allows
    upper = 'b' if lower == 'a' else 'a'
    straps = {lower: (Y_P0 + 0.1, Y_P0 + 0.1 + strap), upper: (y1 - 0.1 - strap, y1 - 0.1)}
    assert y1 - Y_P0 - 0.2 - 2 * strap >= 0.3
    for i, device in drain_strips.items():
        c = strips[i].center().x
        sy1, sy2 = straps[device]
        rect('Metal1', c - 0.105, sy1 + 0.01, c + 0.105, sy2 - 0.01)
        cut_array('Via1', c - 0.095, sy1 + 0.06, c + 0.095, sy2 - 0.06, 0.19, 0.22)
    for device, (sy1, sy2) in straps.items():
        rect('Metal2', strips[min(drain_strips)].left - 0.1, sy1, strips[max(drain_strips)].right + 0.1, sy2)

    # gate rows
    rows = {'a': y1 + 0.24, 'b': y1 + 0.24 + ROW_PITCH}
    for device in 'ab':
        members = [j for j in sorted(owner) if owner[j] == device]
        groups = [[members[0]]]
        for j in members[1:]:
            if j == groups[-1][-1] + 1:
                groups[-1].append(j)
            else:
                groups.append([j])
        ry = rows[device]
        for group in groups:
            rect('GatPoly', gates[group[0]].left, ry - 0.14, gates[group[-1]].right, ry + 0.24)
            if device == 'b':
                for j in group:
                    rect('GatPoly', gates[j].left, y1, gates[j].right, ry)
            poly_contact_row([strips[j].center().x for j in group[1:]], ry)
    return (strips[0].left, strips[-1].right), rows, straps


def row_via(x, row):
    """Metal2 onto a gate row from above, kept clear of the drain strips below the row."""
    rect('Metal1', x - 0.145, row - 0.025, x + 0.145, row + 0.185)
    rect('Via1', x - 0.095, row - 0.015, x + 0.095, row + 0.175)
    rect('Metal2', x - 0.15, row - 0.065, x + 0.15, row + 0.225)


def drain_up(x, strap, y_top, width):
    """Drain strap up to a higher level on Metal3."""
    sy1, sy2 = strap
    stack(x, (sy1 + sy2) / 2, 2, 3, width - 0.1, min(0.3, sy2 - sy1 - 0.1))
    vwire('Metal3', x, sy1 + 0.05, y_top, width)


def tie(x):
    """Substrate tie standing between tail columns, strapped to the vss rail on Metal2."""
    y1, y2 = Y_T0 + 0.6, Y_TB0 - 0.6
    place('ptap1', {'w': um(1.0), 'l': um(y2 - y1)}, x - 0.5, y1)
    stack(x, (y1 + y2) / 2, 1, 2, 0.4, y2 - y1 - 1.0)
    vwire('Metal2', x, 0, y2, 1.0)


# STAGES
def stage(k, pl, in_a_x):
    """Pair over its tail with the Miller capacitors above it and the loads above those.
    Input b comes down on Metal3 at the left end of the b row, input a on Metal2 at in_a_x onto
    the a row. Output a leaves at Y_TB and output b at Y_TA."""
    pair_names = ('xm%da' % k, 'xm%db' % k)
    width = drain_width(k)
    strap = max(0.5, snap(width / 2 + 0.1))
    (left, right), rows, straps = pair(pair_names, pl, 1 if k == 1 else 0, 'a', strap)
    centre = (left + right) / 2
    tbox = tail('xm%dt' % k, centre)
    rect('Metal1', min(left, tbox.left), Y_TB0, max(right, tbox.right), Y_TB1)
    label('Metal1', centre, (Y_TB0 + Y_TB1) / 2, 't%d' % k)

    # Miller capacitor b over output a, a over output b, loads above them
    cap = SIZES['xc%da' % k][0]
    w_r = SIZES['xr%da' % k][0]
    s = max(cap / 2 + 1.45, w_r / 2 + 0.6)
    xa, xb = centre - s, centre + s
    for xv, device, resistor_name in ((xa, 'a', 'xr%da' % k), (xb, 'b', 'xr%db' % k)):
        drain_up(xv, straps[device], Y_R - 0.2, width)
        bottom, topped = resistor(resistor_name, xv - w_r / 2, Y_R)
        stack(xv, bottom.center().y, 1, 3, max(0.6, width - 0.1), 0.16)
        stack(xv, topped.center().y, 1, 2, max(0.6, width - 0.1), 0.16)
        rect('Metal2', xv - max(width, w_r) / 2, topped.center().y, xv + max(width, w_r) / 2, Y_VDD + 0.5)
        stack(xv, Y_CM - 0.3, 3, 5, width - 0.1, 0.3)
    stack(xa, Y_TB, 2, 3, width - 0.1, 0.2)
    stack(xb, Y_TA, 2, 3, width - 0.1, 0.2)
    if k == 1:
        label('Metal3', xa, Y_R - 0.8, 'o1n')
        label('Metal3', xb, Y_R - 0.8, 'o1p')

    # gate rows, both top plates reached at the level of the b line
    x_b = left - 0.6
    x_c = right + 0.7
    rect('Metal1', min(in_a_x, left) - 0.2, rows['a'], x_c + 0.2, rows['a'] + 0.16)
    rect('Metal1', x_b - 0.2, rows['b'], right, rows['b'] + 0.16)
    row_via(in_a_x, rows['a'])
    vwire('Metal2', in_a_x, rows['a'], Y_TA + 0.15, LINE)
    for xv, row in ((x_b, rows['b']), (x_c, rows['a'])):
        stack(xv, row + 0.08, 1, 3, 0.3, 0.3)
        vwire('Metal3', xv, row + 0.08, Y_TB, LINE)
        stack(xv, Y_TB, 2 if xv == x_b else 3, 6, 0.42, 0.42)
    left_v, right_v = sorted((xa, xb))
    for name, xv, x_top in (('xc%db' % k, left_v, x_b), ('xc%da' % k, right_v, x_c)):
        plate = capacitor(name, xv - cap / 2, Y_CM)
        if x_top < xv:
            rect('TopMetal1', x_top - 0.82, Y_TB - 0.82, plate.left + 0.6, plate.top - 0.2)
        else:
            rect('TopMetal1', plate.right - 0.6, Y_TB - 0.82, x_top + 0.82, plate.top - 0.2)
    return (left, right), (xa, xb), x_b, x_c


# TERMINATION
def termination():
    """Input resistors rising from the input lines to the centre tap, the tap resistor in two
    straight pieces up to vcm_ref, the tap capacitor and the ibias decoupling on the left."""
    xcb = capacitor('xcb', 1.0, Y_T0)
    stack(xcb.right + 2.0, Y_IBIAS, 1, 6, 0.42, 0.42)
    rect('TopMetal1', xcb.right - 2.0, Y_IBIAS - 0.82, xcb.right + 2.82, Y_T0 + 2.5)
    ctap = capacitor('xctap', 0.6, Y_TA + 0.4)   # level with the input resistors, whose tops land on it
    rect('Metal5', xcb.right + 3.5, 1.0, ctap.right + 0.6, ctap.bottom)
    rect('Metal5', xcb.left, xcb.top, ctap.right, ctap.bottom)
    stack((xcb.right + 3.5 + ctap.right + 0.6) / 2, RAIL / 2, 2, 5, ctap.right - xcb.right - 4.0, 2.0)

    # input resistors, inp 3 um left of inn as the drops into stage 1 are
    w, l = SIZES['xrt1']
    x1 = ctap.right + 2.5
    x2 = x1 + 3.0
    bottom1, top1 = resistor('xrt1', x1, Y_TA + 0.2)
    bottom2, top2 = resistor('xrt2', x2, Y_TB + 0.2)
    stack(x1 + w / 2, Y_TA, 1, 2, w - 0.4, 0.16)
    stack(x2 + w / 2, Y_TB, 1, 2, w - 0.4, 0.16)
    label('Metal2', x1 + w / 2, Y_TA, 'inp')
    label('Metal2', x2 + w / 2, Y_TB, 'inn')

    # centre tap
    tap_y = top2.center().y
    stack(x1 + w / 2, top1.center().y, 1, 2, w - 0.4, 0.16)
    stack(x2 + w / 2, tap_y, 1, 2, w - 0.4, 0.16)
    vwire('Metal2', x1 + w / 2, top1.center().y, tap_y + 0.15, LINE)
    hwire('Metal2', x1 + w / 2 - 0.15, x2 + w / 2, tap_y, LINE)
    stack(ctap.right + 1.2, top1.center().y, 2, 6, 0.42, 0.42)
    rect('TopMetal1', ctap.right - 1.0, top1.center().y - 0.82, ctap.right + 2.02, top1.center().y + 0.82)
    hwire('Metal2', ctap.right + 1.0, x1 + w / 2, top1.center().y, LINE)

    # tap resistor in two straight pieces, rising from the tap and coming back down to vcm_ref
    wt, lt = SIZES['xrtap']
    y = tap_y + 1.0
    xr1, xr2 = x2 + w + 1.0, x2 + w + 2.4
    low1, high1 = resistor('xrtap', xr1, y, lt / 2)
    low2, high2 = resistor('xrtap', xr2, y, lt / 2)
    rect('Metal1', low1.left, low1.bottom, low1.right, tap_y)
    stack(low1.center().x, tap_y, 1, 2, 0.3, 0.16)
    hwire('Metal2', x2 + w / 2, low1.center().x, tap_y, LINE)
    rect('Metal1', high1.left, high1.bottom, high2.right, high2.top)
    stack(low2.center().x, low2.center().y, 1, 2, 0.3, 0.16)
    label('Metal2', low2.center().x, low2.center().y, 'vcm_ref')
    return x1 + w / 2, x2 + w / 2, xr2 + wt + 1.0


# OFFSET LOOP
def injector(x):
    """Injecting pair and its tail between stage 1 and stage 2, its drains up to the stage 1
    output lines, its gates on the lines from the preamplifier."""
    pap_x, pan_x = x + 0.15, x + 0.85
    (left, right), rows, straps = pair(('xmoa', 'xmob'), x + 1.3, 0, 'b', 0.5)
    centre = (left + right) / 2
    tbox = tail('xmot', centre)
    rect('Metal1', min(left, tbox.left), Y_TB0, max(right, tbox.right), Y_TB1)
    for device, xv, line in (('a', centre + 1.0, Y_TA), ('b', centre - 1.0, Y_TB)):
        drain_up(xv, straps[device], line, LINE)
        stack(xv, line, 2, 3, 0.3, 0.2)
    for device, xv, line in (('a', pap_x, Y_LO), ('b', pan_x, Y_HI)):
        rect('Metal1', xv - 0.2, rows[device], right, rows[device] + 0.16)
        stack(xv, rows[device] + 0.08, 1, 3, 0.19, 0.19)
        vwire('Metal3', xv, line - 0.15, rows[device] + 0.08, LINE)
    return right, pap_x, pan_x


def pmos_chain(names, x, y):
    """Two PMOS resistors in series, upright, gates on vss through Metal4 to the rail."""
    ends = []
    for name in names:
        w, l, ng = SIZES[name]
        shapes = place('pmos', {'w': um(w), 'l': um(l), 'ng': ng}, x, y, 1)
        terminals = shapes('Metal1')
        ends.append((terminals[0], terminals[-1]))
        gate = shapes('GatPoly')[0]
        mid = gate.center().y
        rect('GatPoly', gate.left - 0.55, mid - 0.25, gate.left + 0.05, mid + 0.25)
        rect('Cont', gate.left - 0.43, mid - 0.08, gate.left - 0.27, mid + 0.08)
        stack(gate.left - 0.35, mid, 1, 4, 0.3, 0.3)
        pad_x = gate.left - 0.35
        y = max(b.top for b in shapes('Activ')) + 0.7
    vwire('Metal4', pad_x, RAIL / 2, mid, LINE)
    stack(pad_x, RAIL / 2, 2, 4, 0.3, 0.3)
    first, second = ends
    rect('Metal1', first[1].left, first[1].bottom, second[0].right, second[0].top)
    return first[0], second[1]


def offset_loop(x_b, x_a, pap_x, pan_x):
    """Resistor chains from the outputs, preamplifier, filter and gate hold capacitors."""
    low_b, top_b = pmos_chain(('xmfb1', 'xmfb2'), x_b + 0.15, Y_TB - 0.15)
    low_a, top_a = pmos_chain(('xmfa1', 'xmfa2'), x_a + 0.15, Y_TA - 0.15)
    for low in (low_a, low_b):
        stack(low.center().x, low.center().y, 1, 2, 0.3, 0.3)
    tie_x = x_b + 1.2
    place('ntap1', {'w': um(1.0), 'l': um(Y_VDD - Y_TB - 4.0)}, tie_x, Y_TB + 2.0)
    stack(tie_x + 0.5, Y_VDD - 2.5, 1, 2, 0.5, 0.5)
    vwire('Metal2', tie_x + 0.5, Y_VDD - 2.5, Y_VDD + 0.5, 1.0)
    well = rect('NWell', x_b - 1.2, Y_TA - 0.8, x_a + 0.8, max(top_a.top, top_b.top) + 0.8)

    # preamplifier, outputs pan (device a) and pap (device b), gates on the filter nodes
    fp_x = well.right + 0.6
    fn_x = fp_x + 0.7
    (left, right), rows, straps = pair(('xmpa', 'xmpb'), fn_x + 0.9, 0, 'a', 0.5)
    centre = (left + right) / 2
    tbox = tail('xmpt', centre)
    rect('Metal1', min(left, tbox.left), Y_TB0, max(right, tbox.right), Y_TB1)
    for top_end, xv, device in ((top_a, fp_x, 'a'), (top_b, fn_x, 'b')):
        yc = top_end.center().y
        stack(top_end.center().x, yc, 1, 3, 0.3, 0.3)
        hwire('Metal3', top_end.center().x, xv + 0.15, yc, LINE)
        vwire('Metal3', xv, rows[device], yc + 0.15, LINE)
        rect('Metal1', xv - 0.2, rows[device], right, rows[device] + 0.16)
        stack(xv, rows[device] + 0.08, 1, 3, 0.19, 0.19)
        label('Metal3', xv, rows[device] + 1.0, 'fp' if device == 'a' else 'fn')
    xa, xb = centre - 1.4, centre + 1.4
    for xv, device, line, name in ((xa, 'a', Y_HI, 'xrpa'), (xb, 'b', Y_LO, 'xrpb')):
        drain_up(xv, straps[device], Y_R - 0.2, LINE)
        vwire('Metal3', xv, line - 0.15, Y_R - 0.2, LINE)
        hwire('Metal3', (pap_x if device == 'b' else pan_x) - 0.15, xv + 0.15, line, LINE)
        bottom, topped = resistor(name, xv - SIZES[name][0] / 2, Y_R, kind='rppd')
        stack(xv, bottom.center().y, 1, 3, 0.6, 0.16)
        stack(xv, topped.center().y, 1, 2, 0.6, 0.16)
        vwire('Metal2', xv, topped.center().y, Y_VDD + 0.5, 0.6)

    # filter capacitor, fp on the top plate
    cap_x = right + 3.2
    cf = capacitor('xcf', cap_x, Y_TB0 - 5.3)   # the filter-node verticals start above the tall tails
    y_fp, y_fn = cf.bottom + 14.0, cf.bottom + 19.5
    stack(fp_x, y_fp, 3, 6, 0.42, 0.42)
    rect('TopMetal1', fp_x, y_fp - 0.82, cf.left + 0.5, y_fp + 0.82)
    stack(fn_x, y_fn, 3, 5, 0.3, 0.3)
    hwire('Metal5', fn_x, cf.left, y_fn, 0.6)

    # gate hold capacitor above it, pap on the top plate
    pan_m4, pap_m4 = right + 0.6, right + 1.3
    cp = capacitor('xcp', cap_x, cf.top + 2.0)
    y_pap, y_pan = cp.center().y - 2.0, cp.center().y + 2.0
    for xv, xm, yv, yc in ((xa, pan_m4, Y_TB0 - 0.4, y_pan), (xb, pap_m4, Y_TB0 - 1.4, y_pap)):
        stack(xv, yv, 3, 4, 0.3, 0.3)
        hwire('Metal4', xv - 0.15, xm + 0.15, yv, LINE)
        vwire('Metal4', xm, yv - 0.15, yc, LINE)
    stack(pap_m4, y_pap, 4, 6, 0.42, 0.42)
    rect('TopMetal1', pap_m4, y_pap - 0.82, cp.left + 0.5, y_pap + 0.82)
    stack(pan_m4, y_pan, 4, 5, 0.3, 0.3)
    hwire('Metal5', pan_m4, cp.left, y_pan, 0.6)
    return cf.right + 1.5


# BUILD
def build():
    inp_x, inn_x, x = termination()

    # stage 1, then the injecting pair, stage 2 and stage 3; each output pair travels the same
    # distance to the next stage because input a drops the verticals' spacing right of input b
    in_b_x = x + 0.6
    in_a_x = in_b_x - (inn_x - inp_x)
    outs = None
    for k in (1, 2, 3):
        pl = in_b_x + 0.6
        if outs:
            in_a_x = in_b_x + abs(outs[1] - outs[0])
        (left, right), outs_k, x_b, x_c = stage(k, pl, in_a_x)
        if outs is None:
            hwire('Metal2', inp_x, in_a_x + 0.15, Y_TA, LINE)
            hwire('Metal2', inn_x, x_b + 0.15, Y_TB, LINE)
        else:
            hwire('Metal2', outs[1] - 0.15, in_a_x + 0.15, Y_TA, LINE)
            hwire('Metal2', outs[0] - 0.15, x_b + 0.15, Y_TB, LINE)
        outs = outs_k
        in_b_x = x_c + 3.4
        if k == 1:
            x, pap_x, pan_x = injector(x_c + 0.55)
            in_b_x = max(in_b_x, x + 0.7)

    # outputs to the resistor chains, the same distance apart as the verticals
    xa, xb = outs
    chain_b = x_c + 2.5
    chain_a = chain_b + abs(xb - xa)
    hwire('Metal2', xa - 0.15, chain_b + 0.15, Y_TB, LINE)
    hwire('Metal2', xb - 0.15, chain_a + 0.15, Y_TA, LINE)
    label('Metal2', chain_b - 0.6, Y_TB, 'outn')
    label('Metal2', chain_a - 0.6, Y_TA, 'outp')
    x_right = offset_loop(chain_b, chain_a, pap_x, pan_x)

    # substrate ties between the tails
    # The tails' tall fingers put the pairs some 40 um above the rail's tie, past the 20 um
    # that latch-up allows, so ties stand in every gap between tail columns wide enough.
    columns = sorted(TAILS, key=lambda box: box.left)
    gaps = [(columns[0].left - 3.0, columns[0].left)]
    gaps += [(a.right, b.left) for a, b in zip(columns, columns[1:])]
    gaps.append((columns[-1].right, columns[-1].right + 3.0))
    for x1, x2 in gaps:
        if x2 - x1 >= 2.2:
            tie((x1 + x2) / 2)

    # rails, substrate ties and the bias line
    rect('Metal2', 0, 0, x_right, RAIL)
    place('ptap1', {'w': um(1.0), 'l': um(x_right - 1.0)}, x_right - 0.5, RAIL / 2 - 0.5, 1)
    stack(x_right / 2, RAIL / 2, 1, 2, x_right - 2.0, 0.4)
    rect('Metal2', 0, Y_VDD, x_right, Y_VDD + VDD_RAIL)
    rect('Metal1', 10.0, Y_IBIAS - 0.08, x_right - 12.0, Y_IBIAS + 0.08)
    label('Metal2', 3.0, RAIL / 2, 'vss')
    label('Metal2', 3.0, Y_VDD + VDD_RAIL / 2, 'vdd')
    label('Metal1', 11.0, Y_IBIAS, 'ibias', 0.2, 0.1)


build()
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)

# PICTURE
# With -rd picture=doc/la_layout.png the script also saves a view of the layout.
if 'picture' in globals():
    view = pya.LayoutView()
    view.load_layout(OUT, True)
    view.load_layer_props(os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech', 'sg13g2.lyp'))
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture, 1400, 1000)
