"""Hold the merged extraction's junction areas to the core's drawn source and drain diffusion."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import merge_extraction  # noqa: E402

TOLERANCE = 0.01
CONDUCTORS = [("licon", (66, 44)), ("li", (67, 20)), ("mcon", (67, 44)), ("met1", (68, 20)),
              ("via1", (68, 44)), ("met2", (69, 20)), ("via2", (69, 44)), ("met3", (70, 20))]
LABELS = {"met2": (69, 5), "met3": (70, 5)}


def drawn(gds):
    """Source and drain diffusion area of each labelled net, um2."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    diff = l2n.make_layer(layout.layer(65, 20), "diff")
    poly = l2n.make_layer(layout.layer(66, 20), "poly")
    tap = l2n.make_layer(layout.layer(65, 44), "tap")
    sd = diff - poly
    l2n.register(sd, "sd")
    conductors = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in CONDUCTORS}
    for layer in [sd, poly, tap, *conductors.values()]:
        l2n.connect(layer)
    for low in (sd, poly, tap):
        l2n.connect(low, conductors["licon"])
    names = [name for name, _ in CONDUCTORS]
    for low, high in zip(names, names[1:]):
        l2n.connect(conductors[low], conductors[high])
    for name, spec in LABELS.items():
        l2n.connect(conductors[name], l2n.make_text_layer(layout.layer(*spec), name + "_label"))
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise ValueError(f"no circuit {top.name} in the layout's netlist")
    areas = {}
    for net in circuit.each_net():
        area = l2n.shapes_of_net(net, sd, True).area() * layout.dbu ** 2
        if area > 0:
            name = net.name or net.expanded_name()
            areas[name.lower()] = areas.get(name.lower(), 0.0) + area
    return areas


def merged(netlist):
    """Junction area of each net summed over the merged devices, um2."""
    areas = {}
    for line in merge_extraction.logical_lines(Path(netlist).read_text()):
        device = merge_extraction.parse_mos(line)
        if device is None:
            continue
        drain, _, source, _, _, parameters = device
        for net, key in ((drain, "ad"), (source, "as")):
            areas[net.lower()] = areas.get(net.lower(), 0.0) + parameters.get(key, 0.0)
    return areas


def compare(drawn_areas, merged_areas, tolerance=TOLERANCE):
    """Lines of the comparison and whether every net agrees within the tolerance."""
    lines = []
    good = True
    for net in sorted(set(drawn_areas) | set(merged_areas)):
        want, have = drawn_areas.get(net), merged_areas.get(net)
        if want is None or have is None:
            lines.append(f"{net}: drawn {want}, merged {have}: net missing on one side")
            good = False
            continue
        error = have / want - 1
        ok = abs(error) <= tolerance
        good &= ok
        lines.append(f"{net}: drawn {want:.1f} um2, merged {have:.1f} um2, {100 * error:+.2f} %"
                     + ("" if ok else " OUT"))
    return lines, good


def main(argv):
    if len(argv) != 3:
        print("usage: drawn_diffusion.py GDS MERGED", file=sys.stderr)
        return 2
    lines, good = compare(drawn(argv[1]), merged(argv[2]))
    print("\n".join(lines))
    print("junction areas " + ("match the drawn diffusion" if good else "DO NOT match the drawn diffusion"))
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
