# Magic Tcl writer

from .geometry import to_um


def coordinate(nanometres):
    return f"{to_um(nanometres):.3f}um"


def box_command(rect):
    return (f"box {coordinate(rect.left)} {coordinate(rect.bottom)} "
            f"{coordinate(rect.right)} {coordinate(rect.top)}")


def write_tcl(cell, gds_dir, seed=1):
    # Magic runs in the folder of the .mag files, because a path in save renames the cell
    lines = [
        f"# Magic script for {cell.name}, written by cleat.tcl",
        "drc off",
        f"random seed {seed}",
        "snap internal",
        f"cellname rename (UNNAMED) {cell.name}",
        f"load {cell.name} -silent",
        "",
    ]

    # Paint by layer
    by_layer = {}
    for shape in cell.flat_shapes():
        by_layer.setdefault(shape.layer, []).append(shape.rect)
    for layer in paint_order(by_layer):
        lines.append(f"# {layer}")
        for rect in by_layer[layer]:
            lines.append(f"{box_command(rect)}; paint {layer}")
        lines.append("")

    # Port labels
    lines.append("# ports")
    first_of_net = set()
    for label in cell.labels:
        lines.append(box_command(label.rect))
        lines.append(f"label {label.net} c {label.layer}")
        if label.net not in first_of_net:
            lines.append(f"port make")
            first_of_net.add(label.net)
    lines.append("")

    # Save and stream out
    lines += [
        "select top cell",
        f"save {cell.name}",
        f"gds write {gds_dir}/{cell.name}.gds",
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)


def paint_order(by_layer):
    # Paint contacts and vias last, because a plain layer painted over a contact replaces it
    contacts = {"ndc", "pdc", "psc", "nsc", "pc", "via1", "via2", "via3", "via4", "via5", "via6", "mimcc"}
    plain = [layer for layer in by_layer if layer not in contacts]
    cuts = [layer for layer in by_layer if layer in contacts]
    return plain + cuts
