import os
import re

import pya

DEVICES = ("tx_core_head", "tx_core_m1", "tx_core_m2", "tx_core_foot")
KIT = "$PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_{}__cap_{}.spice"


def kit(corner):
    text = open(os.path.expandvars(KIT.format(corner, corner))).read()
    return {key: float(value) for key, value in re.findall(r"\+\s*(\w+)\s*=\s*([0-9.eE+-]+)", text)}


def parallel(*values):
    return 1 / sum(1 / value for value in values)


layout = pya.Layout()
layout.read(gds)  # noqa: F821 (set by -rd)
top = layout.cell("tx_core")
um = layout.dbu


def shapes(layer, datatype, cell=top):
    return pya.Region(cell.begin_shapes_rec(layout.layer(layer, datatype)))


labels = {}
for index in layout.layer_indexes():
    for shape in top.shapes(index).each(pya.Shapes.STexts):
        labels[shape.text_string] = pya.DPoint(shape.text.x * um, shape.text.y * um)

via1 = shapes(68, 44)
metal3 = shapes(70, 20).merged()
metal4 = shapes(71, 20).merged()
metal5 = shapes(72, 20).merged()
via3 = shapes(70, 44)
devices = {}
for inst in top.each_inst():
    if inst.cell.name in DEVICES:
        move = inst.dcplx_trans
        diffusion = move * shapes(65, 20, inst.cell).merged().bbox().to_dtype(um)
        stripes = [move * polygon.bbox().to_dtype(um) for polygon in shapes(68, 20, inst.cell).merged().each()
                   if polygon.bbox().height() * um > 0.8 * diffusion.height()]
        stripes.sort(key=lambda box: box.center().x)
        count = {}
        for layer in (66, 67):
            cuts = [move * cut.bbox().to_dtype(um).center() for cut in shapes(layer, 44, inst.cell).each()]
            count[layer] = [sum(1 for cut in cuts if abs(cut.x - box.center().x) < 0.2 and box.bottom <= cut.y <= box.top) for box in stripes]
        halves = {}
        for half, sign in (("upper", 1), ("lower", -1)):
            cuts = [cut.bbox().to_dtype(um).center() for cut in via1.each()]
            cuts = [cut for cut in cuts if diffusion.contains(cut) and (cut.y - diffusion.center().y) * sign > 0]
            net = [k for k, box in enumerate(stripes) if any(abs(cut.x - box.center().x) < 0.2 for cut in cuts)]
            halves[half] = dict(stripes=net, via1=[sum(1 for cut in cuts if abs(cut.x - stripes[k].center().x) < 0.2) for k in net],
                                top=max(cut.y for cut in cuts) + 0.075, bottom=min(cut.y for cut in cuts) - 0.075)
        devices[inst.cell.name] = dict(box=diffusion, stripes=stripes, count=count, halves=halves)


# a stripe takes its current through via1 over half its length and hands it to the diffusion
# along all of it, so its metal1 counts as r L / 12. Edge stripes carry half.
def terminal(device, half, r, contact):
    """Wiring and diffusion-contact resistance of one side of a device's fingers."""
    d = devices[device]
    net, wiring, contacts = d["halves"][half], 0, 0
    for k, vias in zip(net["stripes"], net["via1"]):
        box, weight = d["stripes"][k], 0.5 if k in (0, len(d["stripes"]) - 1) else 1.0
        stripe = r["rcvia"] / vias + r["rm1"] * box.height() / box.width() / 12 + r["rcl1"] / d["count"][67][k]
        wiring += weight / stripe
        contacts += weight / (r[contact] / d["count"][66][k])
    return 1 / wiring, 1 / contacts


def plate_between(upper, lower, sheet):
    """Plate between one device's lower via region and the next one's upper region, counting the gap and a third of each."""
    a, b = devices[upper]["halves"]["lower"], devices[lower]["halves"]["upper"]
    width = min(devices[upper]["box"].width(), devices[lower]["box"].width())
    length = (a["bottom"] - b["top"]) + (a["top"] - a["bottom"]) / 3 + (b["top"] - b["bottom"]) / 3
    return sheet * length / width


def polygon_at(region, point):
    for polygon in region.each():
        if polygon.inside(pya.Point(round(point.x / um), round(point.y / um))):
            return polygon.bbox().to_dtype(um)
    raise SystemExit(f"no shape at {point}")


def band(device, half, pin, sheet):
    """From a supply pin (its label, on the band) to a device's via region, as wide as the device."""
    d, region = devices[device], devices[device]["halves"][half]
    edge = region["top"] if half == "upper" else region["bottom"]
    length = abs(labels[pin].y - edge) + (region["top"] - region["bottom"]) / 3
    return sheet * length / d["box"].width()


def segment(region, y, x):
    """The piece of a layer's merged region on the line at y that holds x."""
    line = region & pya.Region(pya.DBox(-1e4, y - 0.01, 1e4, y + 0.01).to_itype(um))
    return next(box for box in (p.bbox().to_dtype(um) for p in line.each()) if box.left <= x <= box.right)


def tank(device, half, pin, r):
    """From a pair device's drain via region along its plate (metal2+3 over the pair, metal2 to 5
    beyond it) to the rail, and up the rail (metal4+5) to the coil pin."""
    d, region = devices[device], devices[device]["halves"][half]
    y = (region["top"] + region["bottom"]) / 2
    plate = polygon_at(metal3, pya.DPoint(0, y))
    side = 1 if labels[pin].x > 0 else -1
    rail = segment(metal5, labels[pin].y - 1, labels[pin].x)
    inner = min(abs(rail.left), abs(rail.right))
    four = segment(metal4, y, side * (inner - 1))
    column = min(abs(four.left), abs(four.right))
    across = (parallel(r["rm2"], r["rm3"]) * (column - d["box"].width() / 2 + d["box"].width() / 3)
              + parallel(r["rm2"], r["rm3"], r["rm4"], r["rm5"]) * (inner - column)) / plate.height()
    cuts = sum(1 for cut in via3.each() if plate.contains(cut.bbox().to_dtype(um).center())
               and abs(cut.bbox().to_dtype(um).center().x) >= column)
    up = parallel(r["rm4"], r["rm5"]) * (labels[pin].y - plate.center().y) / rail.width()
    return across, r["rcvia3"] / cuts, up


for corner in ("typical", "high"):
    r = kit(corner)
    plates = parallel(r["rm2"], r["rm3"])
    print(f"res {corner}: metal1, metal2 {r['rm1']:g}; metal3 {r['rm3']:g}; metal4 {r['rm4']:g}; metal5 {r['rm5']:g} ohm/sq;"
          f" mcon {r['rcl1']:g}, via1 {r['rcvia']:g}, via2/3 {r['rcvia2']:g} ohm a cut")
    rows, contacts = [], []
    head_s, head_sc = terminal("tx_core_head", "upper", r, "rcp")
    head_d, head_dc = terminal("tx_core_head", "lower", r, "rcp")
    m1_s, m1_sc = terminal("tx_core_m1", "upper", r, "rcp")
    m1_d, m1_dc = terminal("tx_core_m1", "lower", r, "rcp")
    m2_d, m2_dc = terminal("tx_core_m2", "upper", r, "rcn")
    m2_s, m2_sc = terminal("tx_core_m2", "lower", r, "rcn")
    foot_d, foot_dc = terminal("tx_core_foot", "upper", r, "rcn")
    foot_s, foot_sc = terminal("tx_core_foot", "lower", r, "rcn")
    tp = tank("tx_core_m1", "lower", "tank_p", r)
    tn = tank("tx_core_m2", "upper", "tank_n", r)
    rows = [("vdd pin to header sources: band", band("tx_core_head", "upper", "vdd", plates)),
            ("  header source fingers", head_s),
            ("vtop: header drain fingers", head_d),
            ("  plate, header to M1", plate_between("tx_core_head", "tx_core_m1", plates)),
            ("  M1 source fingers", m1_s),
            ("tank_p: M1 drain fingers", m1_d),
            ("  plate to the rail", tp[0]), ("  via3 up to metal4", tp[1]), ("  rail up to the coil pin", tp[2]),
            ("tank_n: rail down from the coil pin", tn[2]), ("  via3 down from metal4", tn[1]), ("  plate from the rail", tn[0]),
            ("  M2 drain fingers", m2_d),
            ("vbot: M2 source fingers", m2_s),
            ("  plate, M2 to footer", plate_between("tx_core_m2", "tx_core_foot", plates)),
            ("  footer drain fingers", foot_d),
            ("vss: footer source fingers", foot_s),
            ("  band to the vss pin", band("tx_core_foot", "lower", "vss", plates))]
    for name, value in rows:
        print(f"  {name:38s} {value * 1000:7.1f} mohm")
    print(f"  {'series path, vdd pin to vss pin':38s} {sum(v for _, v in rows) * 1000:7.1f} mohm")
    print(f"  {'  of which tank_p, M1 drain to pin':38s} {(m1_d + sum(tp)) * 1000:7.1f} mohm")
    print(f"  {'  of which tank_n, pin to M2 drain':38s} {(m2_d + sum(tn)) * 1000:7.1f} mohm")
    licon = head_sc + head_dc + m1_sc + m1_dc + m2_dc + m2_sc + foot_dc + foot_sc
    print(f"  {'diffusion contacts (licon), not wiring':38s} {licon * 1000:7.1f} mohm"
          f" (header {(head_sc + head_dc) * 1000:.0f}, M1 {(m1_sc + m1_dc) * 1000:.0f}, M2 {(m2_sc + m2_dc) * 1000:.0f},"
          f" footer {(foot_sc + foot_dc) * 1000:.0f})")
