# Groups from a schematic

from .netlist import device
from .primitives import Finger, diff_pair, matched_group
from .primitives.matched import check_dummies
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


def group(name, devices, letters, patterns, dummies, apart=None):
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
    drawn = matched_group(name, kind, patterns, fingers, {}, apart=apart)
    check_dummies(name, drawn[1], listed(devices, list(letters.values()) + dummies), MOS_LAYERS[kind]["off_rail"],
                  width, length)
    return drawn
