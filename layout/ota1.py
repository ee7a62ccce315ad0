import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
os.environ["KLAYOUT_PATH"] = kit
sys.path += [kit + "/python", kit + "/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

METAL1, METAL2, METAL3 = (8, 0), (10, 0), (30, 0)
GATPOLY, NWELL = (5, 0), (31, 0)
METAL2_PIN, METAL2_LABEL = (10, 2), (10, 25)

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ota1")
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


def mos(kind, w, l, ng, x, y, drain, gate, source, flip=False):
    cell = place(kind, {"w": w, "l": l, "ng": str(ng)}, x, y, flip)
    side = -1 if flip else 1
    dbu = layout.dbu
    columns = sorted({round(s.bbox().center().x * dbu, 3) for s in cell.shapes(layout.layer(*METAL1)).each()})
    fingers = [s.bbox().to_dtype(dbu) for s in cell.shapes(layout.layer(*GATPOLY)).each()]
    right = max(f.right for f in fingers)

    # gate contact beyond the source end, on a poly bar below the fingers
    pad = x - side * 0.30
    box(GATPOLY, pad, y - 0.48, x + side * right, y - 0.17)
    via(pad, y - 0.33, "GatPoly", "Metal1")
    drop(gate, pad, y - 0.33, rows[y][gate])
    if gate == source:
        box(METAL1, pad, rows[y][gate] - 0.105, x + side * columns[0], rows[y][gate] + 0.105)
    for index, column in enumerate(columns):
        net = source if index % 2 == 0 else drain
        drop(net, x + side * column, y + 0.1, rows[y][net])


def tap(kind, x, y, net):
    size = "1u" if kind == "ntap1" else "0.78u"
    place(kind, {"w": size, "l": size}, x, y)
    centre = 0.5 if kind == "ntap1" else 0.39
    drop(net, x + centre, y + 0.3, rows[y][net])


def trunk(net, x, ys):
    box(METAL3, x - 0.12, min(ys), x + 0.12, max(ys))
    for y in ys:
        via(x, y, "Metal2", "Metal3")
        tracks.setdefault((net, y), []).append(x)


def label(net, x, y):
    box(METAL2_PIN, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layout.layer(*METAL2_LABEL)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
    tracks.setdefault((net, y), []).append(x)


# nets named on one line share a track, one on each side of the axis
def channel(y, names):
    return {net: y - 0.9 - 0.5 * index for index, group in enumerate(names) for net in group.split()}


# rows, each with its routing channel below
T, N, P2, P1 = -7.6, 0.0, 15.0, 27.0
rows = {
    T: channel(T, ["vss"]),
    N: channel(N, ["vss", "cmc", "sinkbias", "foldp foldn", "outp outn", "ngatep ngaten",
                   "nshiftp nshiftn", "vddo", "topp topn", "pshiftp pshiftn", "pgatep pgaten"]),
    P2: channel(P2, ["foldn", "inp", "tail", "inn", "foldp", "nshiftp nshiftn", "vss"]),
    P1: channel(P1, ["vddo", "vbp", "tail", "enb sinkbias", "topp topn", "outp outn", "pgatep pgaten",
                     "pshiftp pshiftn", "nshiftp nshiftn", "ngatep ngaten", "vdda"]),
}

# pmos sources, header and tail
mos("pmos", "60u", "2u", 6, -7.29, P1, "tail", "vbp", "vddo")
mos("pmos", "8u", "0.13u", 1, -9.71, P1, "vddo", "enb", "vdda")
mos("pmos", "2.4u", "2u", 1, 8.7, P1, "sinkbias", "vbp", "vddo")
box(NWELL, -41.7, P1 - 1.3, 41.7, P1 + 10.4)

# output branches, mirrored about x = 0
for side, flip, n in ((-1, False, "p"), (1, True, "n")):
    def at(x):
        return x if side < 0 else -x

    tap("ntap1", -13.0 if side < 0 else 12.0, P1, "vdda")
    tap("ntap1", -40.44 if side < 0 else 39.44, P1, "vdda")
    mos("pmos", "30u", "2u", 3, at(-21.84), P1, "top" + n, "vbp", "vddo", flip)
    mos("pmos", "14u", "0.5u", 2, at(-25.4), P1, "out" + n, "pgate" + n, "top" + n, flip)
    mos("pmos", "2.4u", "2u", 1, at(-29.58), P1, "nshift" + n, "vbp", "vddo", flip)
    mos("pmos", "2.4u", "2u", 1, at(-33.76), P1, "ngate" + n, "vbp", "vddo", flip)
    mos("pmos", "2.4u", "2u", 1, at(-37.94), P1, "pgate" + n, "pshift" + n, "vddo", flip)

    # level shift in a well of its own, tied to its source
    mos("pmos", "5u", "1u", 1, at(-34.4), P2, "vss", "fold" + n, "nshift" + n, flip)
    tap("ntap1", -37.0 if side < 0 else 36.0, P2, "nshift" + n)
    box(NWELL, at(-38.3), P2 - 1.3, at(-32.3), P2 + 5.4)

    mos("nmos", "0.4u", "2u", 1, at(-5.52), N, "pshift" + n, "sinkbias", "vss", flip)
    mos("nmos", "0.4u", "2u", 1, at(-9.70), N, "pgate" + n, "sinkbias", "vss", flip)
    mos("nmos", "4u", "1u", 1, at(-12.88), N, "vddo", "top" + n, "pshift" + n, flip)
    mos("nmos", "3.5u", "0.5u", 1, at(-15.56), N, "out" + n, "ngate" + n, "fold" + n, flip)
    mos("nmos", "18u", "4u", 2, at(-26.12), N, "fold" + n, "cmc", "vss", flip)
    mos("nmos", "0.3u", "8u", 1, at(-36.3), N, "ngate" + n, "nshift" + n, "vss", flip)
    tap("ptap1", -38.58 if side < 0 else 37.8, N, "vss")

mos("nmos", "0.4u", "2u", 1, -1.34, N, "sinkbias", "sinkbias", "vss")

# substrate ties under the nmos row
for x in (-24.0, -12.0, 0.0, 12.0, 24.0):
    tap("ptap1", x - 0.39, T, "vss")

# input pair, split in halves as dummy A B B A dummy for a common centroid, each dummy one finger
pair = [("tail", "tail"), ("foldn", "inp"), ("foldp", "inn"), ("foldp", "inn"), ("foldn", "inp"), ("tail", "tail")]
for x, (drain, gate) in zip((-27.22, -23.02, -11.68, 1.86, 13.2, 24.54), pair):
    fingers = 1 if drain == "tail" else 4
    mos("pmos", f"{5 * fingers}u", "2u", fingers, x, P2, drain, gate, "tail")

# inn is drawn as long as inp so that both inputs see the same coupling to their neighbours
tracks[("inn", rows[P2]["inn"])] += tracks[("inp", rows[P2]["inp"])]
# the middle tie keeps every pair finger within the latch-up distance of a tie
tap("ntap1", -29.57, P2, "tail")
tap("ntap1", -0.5, P2, "tail")
tap("ntap1", 28.59, P2, "tail")
box(NWELL, -30.9, P2 - 1.3, 30.9, P2 + 5.4)

# vertical trunks on metal3
trunk("vddo", 0.0, [rows[N]["vddo"], rows[P1]["vddo"]])
trunk("tail", 0.6, [rows[P2]["tail"], rows[P1]["tail"]])
trunk("sinkbias", -0.6, [rows[N]["sinkbias"], rows[P1]["sinkbias"]])
trunk("foldp", -1.2, [rows[N]["foldp"], rows[P2]["foldp"]])
trunk("foldn", 1.2, [rows[N]["foldn"], rows[P2]["foldn"]])
trunk("vss", -1.8, [rows[T]["vss"], rows[N]["vss"], rows[P2]["vss"]])
for side, n in ((-1, "p"), (1, "n")):
    trunk("out" + n, side * 3.0, [rows[N]["out" + n], rows[P1]["out" + n]])
    trunk("top" + n, side * 3.6, [rows[N]["top" + n], rows[P1]["top" + n]])
    trunk("pgate" + n, side * 4.2, [rows[N]["pgate" + n], rows[P1]["pgate" + n]])
    trunk("pshift" + n, side * 4.8, [rows[N]["pshift" + n], rows[P1]["pshift" + n]])
    trunk("nshift" + n, side * 5.4, [rows[N]["nshift" + n], rows[P2]["nshift" + n], rows[P1]["nshift" + n]])
    trunk("ngate" + n, side * 6.0, [rows[N]["ngate" + n], rows[P1]["ngate" + n]])

# ports
label("inp", -1.0, rows[P2]["inp"])
label("inn", -1.0, rows[P2]["inn"])
label("outp", -8.0, rows[N]["outp"])
label("outn", 8.0, rows[N]["outn"])
label("cmc", -19.0, rows[N]["cmc"])
label("vbp", -16.0, rows[P1]["vbp"])
label("enb", -10.8, rows[P1]["enb"])
label("vdda", -20.0, rows[P1]["vdda"])
label("vss", -20.0, rows[N]["vss"])

# vbpc and vbnc reach no device
label("vbpc", -36.0, N - 8.0)
label("vbnc", 36.0, N - 8.0)

# metal2 tracks
for (net, y), xs in tracks.items():
    end = 0.2 if max(xs) - min(xs) > 0.4 else 0.4
    box(METAL2, min(xs) - end, y - 0.12, max(xs) + end, y + 0.12)

os.makedirs(os.path.dirname(sys.argv[1]), exist_ok=True)
layout.write(sys.argv[1])
