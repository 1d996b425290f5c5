# Guard ring

from ..cell import Cell
from ..geometry import Rect
from ..technology import MOS_LAYERS, rule

RING_WIDTH = 360


def guard_ring(name, kind, inner, net):
    layers = MOS_LAYERS[kind]
    cell = Cell(name)
    outer = inner.grown(RING_WIDTH)
    contact = rule("contact_size")
    inset = (RING_WIDTH - contact) // 2

    # Tie diffusion and its Metal1 strap, as four overlapping sides
    sides = [
        Rect(outer.left, outer.bottom, outer.right, inner.bottom),
        Rect(outer.left, inner.top, outer.right, outer.top),
        Rect(outer.left, outer.bottom, inner.left, outer.top),
        Rect(inner.right, outer.bottom, outer.right, outer.top),
    ]
    for side in sides:
        cell.add(layers["tie"], side)
        cell.add("m1", side)

    # Contact strips, kept clear of the corners so that the cut arrays stay regular
    corner = RING_WIDTH + rule("contact_space")
    cell.box(layers["tie_contact"], outer.left + corner, outer.bottom + inset,
             outer.right - corner, outer.bottom + inset + contact)
    cell.box(layers["tie_contact"], outer.left + corner, outer.top - inset - contact,
             outer.right - corner, outer.top - inset)
    cell.box(layers["tie_contact"], outer.left + inset, outer.bottom + corner,
             outer.left + inset + contact, outer.top - corner)
    cell.box(layers["tie_contact"], outer.right - inset - contact, outer.bottom + corner,
             outer.right - inset, outer.top - corner)

    # Well over the ring and all it holds
    if layers["well"]:
        cell.add(layers["well"], outer.grown(rule("nwell_around_ntap") + 60))

    cell.label(net, "m1", sides[0])
    return cell, outer
