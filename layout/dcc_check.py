# =============================================================================
# dcc_check.py  Facing-drain check of the DCC input pair
# =============================================================================
"""Reads a GDS written by Magic and checks that in every row of the pair each
drain of one half faces a drain of the other half across the minimum
diffusion spacing. Exit status 0 when every drain does, 1 when one does not,
2 when the layout cannot be read or holds no pair."""

import argparse
import sys

import klayout.db as db

from gds_read import Unreadable, load

# sky130 GDS layers as Magic writes them
DIFF = (65, 20)
POLY = (66, 20)
NWELL = (64, 20)
PSDM = (94, 20)
CAPM = (89, 44)
VIA3 = (70, 44)
CONDUCTORS = [(66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44),
              (70, 20), (70, 44), (71, 20)]
LABELS = {(67, 20): [(67, 5), (67, 16)], (68, 20): [(68, 5), (68, 16)],
          (69, 20): [(69, 5), (69, 16)], (70, 20): [(70, 5), (70, 16)],
          (71, 20): [(71, 5), (71, 16)]}

# difftap.3, and the snapping tolerance of the reading
MINIMUM_UM = 0.27
TOLERANCE_UM = 0.005


def extract(layout, cell):
    """Drain regions of p+ diffusion with their net names, and the diffusion islands."""
    def region(spec):
        return db.Region(cell.begin_shapes_rec(layout.layer(*spec)))

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    diff = region(DIFF)
    pdiff = diff & region(PSDM) & region(NWELL)
    sd = l2n.make_polygon_layer(layout.layer(*DIFF), "diff")
    poly = l2n.make_polygon_layer(layout.layer(*POLY), "poly")
    sd_only = sd - poly
    l2n.register(sd_only, "sd")
    layers = [sd_only] + [l2n.make_polygon_layer(layout.layer(*spec), f"c{spec[0]}_{spec[1]}")
                          for spec in CONDUCTORS]

    # A via3 on capm is a MIM's top-plate contact and does not reach the
    # metal3 bottom plate under it, so it is dropped from the stack.
    capm = l2n.make_polygon_layer(layout.layer(*CAPM), "capm")
    index = 1 + CONDUCTORS.index(VIA3)
    layers[index] = layers[index] - capm
    l2n.register(layers[index], "via3_off_capm")
    for lower, upper in zip(layers, layers[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(layers[-1])
    for spec, texts in LABELS.items():
        metal = layers[1 + CONDUCTORS.index(spec)]
        for text in texts:
            labels = l2n.make_text_layer(layout.layer(*text), f"t{text[0]}_{text[1]}")
            l2n.connect(metal, labels)
    l2n.extract_netlist()

    pieces = []
    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise Unreadable("the netlist of the cell could not be extracted")
    for net in circuit.each_net():
        shapes = l2n.shapes_of_net(net, sd_only, True) & pdiff
        for polygon in shapes.merged().each():
            pieces.append((net.name or "", polygon.bbox()))
    islands = [polygon.bbox() for polygon in (pdiff.merged()).each()]
    return pieces, islands


def check(pieces, islands, halves, drains, dbu):
    """List of faults; empty when every drain faces the other half's drain."""
    faults = []
    own = [(net, box) for net, box in pieces if net in halves]
    if not any(net == halves[0] for net, _ in own) or not any(net == halves[1] for net, _ in own):
        raise Unreadable(f"no drains on both {halves[0]} and {halves[1]}")
    if drains is not None and len(own) != drains:
        faults.append(f"{len(own)} drain regions on the pair's nets, not {drains}")
    for net, box in own:
        other = halves[1] if net == halves[0] else halves[0]
        island = next((item for item in islands if item.contains(box.center())), None)
        if island is None:
            faults.append(f"drain of {net} at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) lies on no diffusion")
            continue
        faced = False
        for side in ("left", "right"):
            edge = box.left if side == "left" else box.right
            if edge != (island.left if side == "left" else island.right):
                continue
            near = None
            for piece_net, piece in pieces:
                overlap = min(piece.top, box.top) - max(piece.bottom, box.bottom)
                if overlap < 0.5 * box.height():
                    continue
                gap = piece.left - box.right if side == "right" else box.left - piece.right
                if gap <= 0:
                    continue
                if near is None or gap < near[0]:
                    near = (gap, piece_net)
            if near is None:
                continue
            gap_um = near[0] * dbu
            if near[1] == other and abs(gap_um - MINIMUM_UM) <= TOLERANCE_UM:
                faced = True
        if not faced:
            faults.append(f"drain of {net} at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) "
                          f"faces no drain of {other} at {MINIMUM_UM} um")
    return faults


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", default="")
    parser.add_argument("--halves", default="fold_p,fold_m")
    parser.add_argument("--drains", type=int, default=None)
    options = parser.parse_args(argv)
    halves = options.halves.split(",")
    try:
        layout, cell = load(options.gds, options.cell, flatten=True)
        pieces, islands = extract(layout, cell)
        faults = check(pieces, islands, halves, options.drains, layout.dbu)
    except Unreadable as error:
        print(f"dcc: {error}")
        return 2
    count = sum(1 for net, _ in pieces if net in halves)
    for fault in faults:
        print(f"dcc: {fault}")
    if faults:
        print(f"dcc: FAIL, {len(faults)} of {count} drains")
        return 1
    print(f"dcc: PASS, {count} drains, each facing the other half at {MINIMUM_UM} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
