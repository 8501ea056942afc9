"""No two named nets of a drawn cell share one conductor once the silicide is counted.

Magic's extraction, and LVS on it, treats a p+ diffusion butted on an n+ tap as two regions; on
SKY130 the silicide over the diffusion joins them. This test extracts each drawn cell's GDS
(build/layout, `make layout`) with KLayout, with every diffusion and tap region a conductor (poly
gates cut it, butted edges do not), each n-well joined to its n+ taps, poly resistor bodies and the
MIM's dielectric left open, and asks that no extracted net carries two labels (the cell's ports and
the nets the Magic script names). Two nets on one n-well through their taps count as shorted too:
the well joins them.
"""
import os

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["titlo_pair", "titlo_bank", "titlo_var", "titlo_tail", "titlo_core"]

# GDS layers (layer, datatype) of the kit
NWELL, DIFF, TAP, NSDM = (64, 20), (65, 20), (65, 44), (93, 44)
POLY, POLYRES, LICON, LI, MCON = (66, 20), (66, 13), (66, 44), (67, 20), (67, 44)
M1, VIA, M2, VIA2, M3, VIA3, M4, VIA4, M5 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), \
    (70, 44), (71, 20), (71, 44), (72, 20)
CAPM = (89, 44)
LABELS = {(67, 5): LI, (68, 5): M1, (69, 5): M2, (70, 5): M3, (71, 5): M4, (72, 5): M5}


def shorted_nets(gds):
    """Extracted nets of gds's top cell that carry more than one label, as sorted name lists."""
    ly = db.Layout()
    ly.read(gds)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, ly.top_cell(), []))
    L = {spec: l2n.make_layer(ly.layer(*spec), "l%d_%d" % spec)
         for spec in [NWELL, DIFF, TAP, NSDM, POLY, POLYRES, LICON, LI, MCON, M1, VIA, M2, VIA2,
                      M3, VIA3, M4, VIA4, M5, CAPM]}
    act = (L[DIFF] - L[POLY]) + L[TAP]        # silicided diffusion: a butted edge conducts
    pc = L[POLY] - L[POLYRES]                 # poly, resistor bodies open
    v3m = L[VIA3] - L[CAPM]                   # via3 from m3 to m4
    v3c = L[VIA3] & L[CAPM]                   # via3 from a MIM's top plate to m4
    ntap = L[TAP] & L[NSDM]
    for layer, name in [(act, "act"), (pc, "pc"), (v3m, "v3m"), (v3c, "v3c"), (ntap, "ntap")]:
        l2n.register(layer, name)
    for a, b in [(act, L[LICON]), (pc, L[LICON]), (L[LICON], L[LI]), (L[LI], L[MCON]),
                 (L[MCON], L[M1]), (L[M1], L[VIA]), (L[VIA], L[M2]), (L[M2], L[VIA2]),
                 (L[VIA2], L[M3]), (L[M3], v3m), (v3m, L[M4]), (L[CAPM], v3c), (v3c, L[M4]),
                 (L[M4], L[VIA4]), (L[VIA4], L[M5]), (ntap, act), (L[NWELL], ntap)]:
        l2n.connect(a, b)
    for layer in (act, pc, L[LI], L[M1], L[M2], L[M3], L[M4], L[M5], L[CAPM], L[NWELL]):
        l2n.connect(layer)
    for spec, metal in LABELS.items():
        l2n.connect(L[metal], l2n.make_text_layer(ly.layer(*spec), "t%d_%d" % spec))
    l2n.extract_netlist()
    top = l2n.netlist().top_circuit()
    return sorted(sorted(n.expanded_name().split(",")) for n in top.each_net()
                  if "," in n.expanded_name())


@pytest.mark.parametrize("cell", CELLS)
def test_no_two_named_nets_shorted(cell):
    gds = os.path.join(ROOT, "build", "layout", cell + ".gds")
    assert os.path.isfile(gds), "%s is missing: run make layout" % gds
    assert shorted_nets(gds) == []


def _pfet_and_tap(tmp_path, gap, first=DIFF):
    """A p+ source (or, first=TAP, another n+ tap) on label a beside an n+ tap on label b in one
    n-well, gap um apart (0: butted)."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")

    def box(spec, x0, y0, x1, y1):
        top.shapes(ly.layer(*spec)).insert(db.DBox(x0, y0, x1, y1))
    box(NWELL, -1.0, -1.0, 2.0 + gap, 2.0)
    box(first, 0.0, 0.0, 0.5, 1.0)
    if first == TAP:
        box(NSDM, -0.2, -0.2, 0.5 + gap / 2, 1.2)
    box(TAP, 0.5 + gap, 0.0, 1.0 + gap, 1.0)
    box(NSDM, 0.5 + gap / 2, -0.2, 1.2 + gap, 1.2)
    for x in (0.165, 0.665 + gap):
        box(LICON, x, 0.4, x + 0.17, 0.57)
        box(LI, x - 0.04, 0.1, x + 0.21, 0.9)
    top.shapes(ly.layer(67, 5)).insert(db.DText("a", 0.25, 0.5))
    top.shapes(ly.layer(67, 5)).insert(db.DText("b", 0.75 + gap, 0.5))
    p = str(tmp_path / ("gap%g_%d.gds" % (gap, first[1])))
    ly.write(p)
    return p


def test_butted_tap_on_another_net_is_found(tmp_path):
    assert shorted_nets(_pfet_and_tap(tmp_path, 0.0)) == [["a", "b"]]


def test_tap_apart_from_the_diffusion_joins_only_by_the_well(tmp_path):
    # 0.27 um apart the silicide no longer joins them; the well joins only taps, and a is p+
    assert shorted_nets(_pfet_and_tap(tmp_path, 0.27)) == []


def test_two_taps_on_one_well_are_found(tmp_path):
    assert shorted_nets(_pfet_and_tap(tmp_path, 0.27, first=TAP)) == [["a", "b"]]
