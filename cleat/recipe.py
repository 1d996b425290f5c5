# Groups from a schematic

from .netlist import device
from .primitives import Finger, diff_pair, matched_group
from .primitives.matched import check_dummies
from .primitives.mos_row import DUMMY, assign_diffusions
from .primitives.row_stack import Region
from .technology import MOS_LAYERS


class RecipeError(ValueError):
    pass


def listed(devices, names):
    # Take the schematic's devices by instance name, or all of them
    if names is None:
        return devices
    return {name: device(devices, name) for name in names}


def drawn_size(one):
    return (one.finger_width_nm, one.length_nm, one.fingers, one.multiplier)


def pair(name, devices, first_name, second_name, dummies=None, rows=2):
    # Draw two schematic devices as a common-centroid pair and check its dummies
    first, second = device(devices, first_name), device(devices, second_name)
    if drawn_size(first) != drawn_size(second):
        raise RecipeError(f"{name}: {first_name} and {second_name} differ in size")
    if first.source != second.source:
        raise RecipeError(f"{name}: {first_name} and {second_name} share no source")

    # Split each device's fingers over the rows
    if first.fingers % rows or first.multiplier != 1:
        raise RecipeError(f"{name}: ng={first.fingers} m={first.multiplier} does not split into {rows} equal rows "
                          f"of fingers")
    kind = first.kind
    width, length = first.finger_width_nm, first.length_nm
    drawn = diff_pair(name, kind, {"gate": first.gate, "drain": first.drain},
                      {"gate": second.gate, "drain": second.drain}, first.source, first.fingers // rows,
                      width, length, {})
    names = None if dummies is None else [first_name, second_name] + dummies
    check_dummies(name, drawn[1], listed(devices, names), MOS_LAYERS[kind]["off_rail"], width, length)
    return drawn


def group(name, devices, letters, patterns, dummies, apart=None, rail=None):
    # Draw schematic devices of one finger size as one matched group and check its dummies
    sizes = {}
    for letter, instance in letters.items():
        one = device(devices, instance)
        if one.multiplier != 1:
            raise RecipeError(f"{name}: {instance} has m={one.multiplier}; give the size with ng and keep m=1")
        sizes[letter] = (one.finger_width_nm, one.length_nm)
    if len(set(sizes.values())) != 1:
        raise RecipeError(f"{name}: the group mixes finger sizes {sizes}")
    width, length = next(iter(sizes.values()))

    # Draw the rows
    kind = device(devices, next(iter(letters.values()))).kind
    fingers = {}
    for letter, instance in letters.items():
        one = device(devices, instance)
        fingers[letter] = Finger(one.gate, one.source, one.drain, width, length)
    rail = rail or MOS_LAYERS[kind]["off_rail"]
    bodies = {device(devices, instance).body for instance in letters.values()}
    if bodies != {rail}:
        raise RecipeError(f"{name}: the group's ring is {rail}, but its devices' bodies are {sorted(bodies)}")
    drawn = matched_group(name, kind, patterns, fingers, {}, apart=apart, rail=rail)
    check_dummies(name, drawn[1], listed(devices, list(letters.values()) + dummies), rail, width, length)
    return drawn


def region(name, devices, kind, letters, patterns, dummies=(), apart=None):
    """Take schematic devices of one kind, each letter with its own finger size, as a region of a row stack.

    Every device's fingers must all stand in the patterns, and the dummy letters must match the dummies that
    the schematic lists by the net of their diffusions."""
    rail = MOS_LAYERS[kind]["off_rail"]
    fingers = {}
    for letter, instance in letters.items():
        one = device(devices, instance)
        if one.kind != kind:
            raise RecipeError(f"{name}: {instance} is {one.kind}, the region {kind}")
        if one.multiplier != 1:
            raise RecipeError(f"{name}: {instance} has m={one.multiplier}; give the size with ng and keep m=1")
        if one.body != rail:
            raise RecipeError(f"{name}: {instance} has its body on {one.body}, the region's ring is {rail}")
        fingers[letter] = Finger(one.gate, one.source, one.drain, one.finger_width_nm, one.length_nm)

    # Count each device's fingers in the patterns
    for letter, instance in letters.items():
        drawn = sum(pattern.count(letter) for pattern in patterns)
        if drawn != device(devices, instance).fingers:
            raise RecipeError(f"{name}: the patterns draw {drawn} fingers of {instance}, the schematic "
                              f"{device(devices, instance).fingers}")

    # Count the dummies by the net of their diffusions, each the size of its row's devices
    drawn = {}
    for pattern in patterns:
        nets, _ = assign_diffusions(pattern, fingers, rail)
        real = [fingers[letter] for letter in pattern if letter != DUMMY]
        for index, letter in enumerate(pattern):
            if letter == DUMMY:
                drawn.setdefault(nets[index], []).append((real[0].width, real[0].length))
    listed = {}
    for instance in dummies:
        one = device(devices, instance)
        if one.gate != rail or one.source != one.drain:
            raise RecipeError(f"{name}: {instance} is no dummy (gate on {rail}, source on drain)")
        listed.setdefault(one.drain, []).extend([(one.finger_width_nm, one.length_nm)] * one.fingers)
    if {net: sorted(sizes) for net, sizes in drawn.items()} != {net: sorted(sizes) for net, sizes in listed.items()}:
        raise RecipeError(f"{name}: the patterns draw dummy fingers {drawn}, the schematic lists {listed}")
    return Region(name, kind, tuple(patterns), fingers, apart)


def capacitors(devices, model="cap_cmim"):
    # The schematic's MIM units, each once, with the instance names that xschem gives an array's members
    found = {}
    for name, one in devices.items():
        if one.model == model and one.name not in found:
            if one.multiplier != 1:
                raise RecipeError(f"{one.name} has m={one.multiplier}; draw each unit as its own instance "
                                  f"(design review R8)")
            if len(one.nodes) != 2:
                raise RecipeError(f"{one.name} needs a top and a bottom plate, not {one.nodes}")
            found[one.name] = one
    return list(found.values())


def unit_array(name, devices, grid, groups):
    """Check a capacitor grid against the schematic and return the unit side in nm.

    Every schematic unit whose top and bottom plates are a group's nets must stand in the grid, once."""
    keys = {}
    for row in grid:
        for key in row:
            keys[key] = keys.get(key, 0) + 1
    by_nets = {}
    for key, count in keys.items():
        nets = (groups[key].top, groups[key].bottom)
        by_nets[nets] = by_nets.get(nets, 0) + count

    # Count the schematic's units on the same nets
    units = [one for one in capacitors(devices) if tuple(one.nodes) in by_nets]
    sizes = {(one.width_nm, one.length_nm) for one in units}
    if len(sizes) != 1:
        raise RecipeError(f"{name}: the array's units differ in size {sorted(sizes)}, or none is in the schematic")
    width, length = sizes.pop()
    if width != length:
        raise RecipeError(f"{name}: a unit of {width} by {length} nm is not square")
    drawn = {}
    for one in units:
        drawn[tuple(one.nodes)] = drawn.get(tuple(one.nodes), 0) + 1
    if drawn != by_nets:
        raise RecipeError(f"{name}: the grid holds {by_nets} units by top and bottom net, the schematic {drawn}")
    return width
