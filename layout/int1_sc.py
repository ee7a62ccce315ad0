import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
os.environ["KLAYOUT_PATH"] = kit
sys.path += [kit + "/python", kit + "/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
GATPOLY, NWELL = (5, 0), (31, 0)
METAL2_PIN, METAL2_LABEL = (10, 2), (10, 25)

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("int1_sc")
tracks = {}


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def place(name, params, x, y, flip=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    turn = db.DTrans.M90 if flip else db.DTrans.R0
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(turn, db.DVector(x, y))))
    return cell


def via(x, y, bottom, upper):
    place("via_stack", {"b_layer": bottom, "t_layer": upper, "vn_columns": 1, "vn_rows": 1}, x, y)


def drop(net, x, y_from, y_track):
    box(METAL1, x - 0.08, y_from, x + 0.08, y_track)
    via(x, y_track, "Metal1", "Metal2")
    tracks.setdefault((net, y_track), []).append(x)


def mos(kind, w, l, x, y, drain, gate, source, flip=False, both=False):
    cell = place(kind, {"w": w, "l": l, "ng": "1"}, x, y, flip)
    side = -1 if flip else 1
    dbu = layout.dbu
    columns = sorted({round(s.bbox().center().x * dbu, 3) for s in cell.shapes(layout.layer(*METAL1)).each()})
    poly = [s.bbox() for s in cell.shapes(layout.layer(*GATPOLY)).each()]
    right = max(b.right for b in poly) * dbu
    centre = x + side * (poly[0].left + poly[0].right) / 2 * dbu

    # gate contact beyond the source end, on a poly bar below the finger
    pad = x - side * 0.30
    pads = [pad, 2 * centre - pad] if both else [pad]
    box(GATPOLY, pad, y - 0.48, pads[-1] if both else x + side * right, y - 0.17)
    terminals = [(gate, end, y - 0.33) for end in pads]
    terminals += [(source, x + side * columns[0], y + 0.1), (drain, x + side * columns[1], y + 0.1)]
    for end in pads:
        via(end, y - 0.33, "GatPoly", "Metal1")
    for net, at_x, top_y in terminals:
        drop(net, at_x, top_y, rows[y][net])
    return terminals


# metal1 drops of a lone device, repeated at its mirror position so that both halves cross the same lines
def echo(terminals, y, swap={}):
    for net, x, top_y in terminals:
        twin = swap.get(net, net)
        box(METAL1, -x - 0.08, top_y, -x + 0.08, min(rows[y][net], rows[y][twin]))
        via(-x, rows[y][twin], "Metal1", "Metal2")
        tracks.setdefault((twin, rows[y][twin]), []).append(-x)


def tap(kind, x, y, net):
    size = "1u" if kind == "ntap1" else "0.78u"
    place(kind, {"w": size, "l": size}, x, y)
    centre = 0.5 if kind == "ntap1" else 0.39
    drop(net, x + centre, y + 0.3, rows[y][net])


def trunk(net, x, ys, end=None):
    box(METAL3, x - 0.12, min(ys), x + 0.12, max(ys + [end or min(ys)]))
    for y in ys:
        via(x, y, "Metal2", "Metal3")
        tracks.setdefault((net, y), []).append(x)


def capacitor(centre, y, size, top_net, bottom_net, x_top, x_bottom, top_tracks, bottom_tracks):
    place("cmim", {"w": f"{size}u", "l": f"{size}u"}, centre - size / 2, y)

    # bottom plate out on a metal5 tab, top plate on a topmetal1 tab below it
    box(METAL5, x_bottom - 0.5, y - 2.8, x_bottom + 0.5, y)
    via(x_bottom, y - 2.3, "Metal3", "Metal5")
    box(METAL4, x_bottom - 0.25, y - 2.55, x_bottom + 0.25, y - 2.05)
    trunk(bottom_net, x_bottom, bottom_tracks, y - 2.3)
    box(TOPMETAL1, x_top - 1.0, y - 3.9, x_top + 1.0, y + 1.0)
    via(x_top, y - 3.0, "Metal3", "TopMetal1")
    box(METAL4, x_top - 0.25, y - 3.25, x_top + 0.25, y - 2.75)
    trunk(top_net, x_top, top_tracks, y - 3.0)


def label(net, x, y):
    box(METAL2_PIN, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layout.layer(*METAL2_LABEL)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
    tracks.setdefault((net, y), []).append(x)


# nets named on one line share a track, one on each side of the axis
def channel(y, names):
    return {net: y - 0.9 - 0.5 * index for index, group in enumerate(names) for net in group.split()}


# switch rows, each with its routing channel below, and the capacitors above
T, N, P, C1, C2 = -13.6, 0.0, 10.5, 20.0, 52.0
rows = {
    T: channel(T, ["vss"]),
    N: channel(N, ["refn", "vss", "inp", "inn", "shield", "p1s", "p1x", "tp tn", "dn dp", "p1e", "p2e",
                   "bp bn", "ota_inn ota_inp", "pr", "p2d", "rtp rtn", "outp outn", "rbp rbn", "cmc", "p1d",
                   "vbn", "enb"]),
    P: channel(P, ["refp", "vdda", "inp", "inn", "shield", "p1sb", "p1xb", "tp tn", "dpb dnb", "p2db",
                   "rtp rtn", "outp outn", "prb", "p1db"]),
}

# output reset across the axis, gate contacted at both ends
mos("nmos", "2u", "0.3u", 0.49, N, "outp", "pr", "outn", True, both=True)
mos("pmos", "4u", "0.3u", 0.49, P, "outp", "prb", "outn", True, both=True)
box(NWELL, -16.2, P - 1.3, 16.2, P + 4.4)

# two halves, mirror images about x = 0
for side, flip, a, b in ((-1, False, "p", "n"), (1, True, "n", "p")):
    def at(x):
        return x if side < 0 else -x

    t, bottom, out = "t" + a, "b" + a, "out" + a
    virtual, refresh_top, refresh_bottom = "ota_in" + b, "rt" + a, "rb" + a
    straight, crossed = ("inp", "inn") if a == "p" else ("inn", "inp")

    mos("nmos", "2u", "0.13u", at(-2.41), N, virtual, "pr", "refn", flip)
    mos("nmos", "1u", "0.13u", at(-4.72), N, bottom, "p2e", virtual, flip)
    mos("nmos", "1u", "0.13u", at(-7.03), N, bottom, "p1e", "refn", flip)
    mos("nmos", "1u", "0.13u", at(-9.34), N, t, "d" + b, "refn", flip)
    mos("nmos", "2u", "0.3u", at(-11.82), N, straight, "p1s", t, flip)
    mos("nmos", "2u", "0.3u", at(-14.30), N, crossed, "p1x", t, flip)
    mos("nmos", "1u", "0.3u", at(-16.78), N, refresh_top, "p2d", out, flip)
    mos("nmos", "1u", "0.3u", at(-19.26), N, refresh_bottom, "p2d", "cmc", flip)
    mos("nmos", "1u", "0.13u", at(-21.57), N, refresh_bottom, "p1d", "vbn", flip)

    mos("pmos", "2u", "0.13u", at(-2.41), P, t, "d" + a + "b", "refp", flip)
    mos("pmos", "4u", "0.3u", at(-4.89), P, straight, "p1sb", t, flip)
    mos("pmos", "4u", "0.3u", at(-7.37), P, crossed, "p1xb", t, flip)
    mos("pmos", "1u", "0.3u", at(-9.85), P, refresh_top, "p2db", out, flip)
    tap("ntap1", -14.66 if side < 0 else 13.66, P, "vdda")

    capacitor(at(-43.1), C1, 25.8, t, bottom, at(-41.0), at(-44.0),
              [rows[N][t], rows[P][t]], [rows[N][bottom]])
    capacitor(at(-19.55), C1, 12.9, out, "cmc", at(-18.0), at(-21.0),
              [rows[N][out], rows[P][out]], [rows[N]["cmc"]])
    capacitor(at(-6.075), C1, 8.15, refresh_top, refresh_bottom, at(-4.5), at(-7.5),
              [rows[N][refresh_top], rows[P][refresh_top]], [rows[N][refresh_bottom]])
    capacitor(at(-29.85), C2, 57.7, virtual, out, at(-27.3), at(-28.8),
              [rows[N][virtual]], [rows[N][out], rows[P][out]])

# the refresh tops differ, refp through a pmos on one side and refn through an nmos on the other
echo(mos("pmos", "1u", "0.13u", -12.16, P, "rtp", "p1db", "refp"), P, {"rtp": "rtn"})
echo(mos("nmos", "1u", "0.13u", 24.0, N, "rtn", "p1d", "refn", True), N, {"rtn": "rtp"})

# cmc pull-down to vbn, its enable drop answered by ground
echo(mos("nmos", "0.5u", "0.13u", 26.4, N, "cmc", "enb", "vbn", True), N, {"enb": "vss"})

# substrate ties under the nmos row
for x in (-24.0, -12.0, 0.0, 12.0, 24.0):
    tap("ptap1", x - 0.39, T, "vss")

# inputs and ground between channels
trunk("inp", -1.5, [rows[N]["inp"], rows[P]["inp"]])
trunk("inn", 1.5, [rows[N]["inn"], rows[P]["inn"]])
trunk("vss", -3.0, [rows[T]["vss"], rows[N]["vss"], rows[N]["shield"]])
trunk("vss", 3.0, [rows[T]["vss"], rows[N]["vss"], rows[N]["shield"]])
trunk("vdda", -3.0, [rows[P]["vdda"], rows[P]["shield"]])
trunk("vdda", 3.0, [rows[P]["vdda"], rows[P]["shield"]])

# ports, placed on existing wire so that no track grows on one side only
for net in ("refn", "inp", "inn", "p1s", "p1x", "p1e", "p2e", "pr", "p2d", "cmc", "p1d", "vbn", "vss"):
    label(net, 0.0, rows[N][net])
for net in ("refp", "p1sb", "p1xb", "p2db", "vdda"):
    label(net, 0.0, rows[P][net])
label("enb", 26.7, rows[N]["enb"])
label("prb", 0.79, rows[P]["prb"])
label("p1db", -12.46, rows[P]["p1db"])
label("outp", -23.0, rows[N]["outp"])
label("outn", 23.0, rows[N]["outn"])
label("ota_inn", -23.0, rows[N]["ota_inn"])
label("ota_inp", 23.0, rows[N]["ota_inp"])
label("dn", -9.64, rows[N]["dn"])
label("dp", 9.64, rows[N]["dp"])
label("dpb", -2.71, rows[P]["dpb"])
label("dnb", 2.71, rows[P]["dnb"])

# a supply track on each side of the input pair keeps the clock tracks from running beside one input only,
# which kicked that input alone as the input switches opened
for row, supply in ((N, "vss"), (P, "vdda")):
    ends = tracks[("inp", rows[row]["inp"])] + tracks[("inn", rows[row]["inn"])]
    tracks[(supply, rows[row]["shield"])] += [min(ends), max(ends)]

# metal2 tracks, the shared ones equally long on both sides
for (net, y), xs in tracks.items():
    if min(xs) < 0 < max(xs):
        xs = xs + [-x for x in xs]
    end = 0.2 if max(xs) - min(xs) > 0.4 else 0.4
    box(METAL2, min(xs) - end, y - 0.12, max(xs) + end, y + 0.12)

os.makedirs(os.path.dirname(sys.argv[1]), exist_ok=True)
layout.write(sys.argv[1])
