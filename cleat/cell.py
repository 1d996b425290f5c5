# Layout cells

from dataclasses import dataclass, field

from .geometry import Rect
from .technology import MAGIC_VIA_NM, VIAS, METALS, area_rule, rule


@dataclass(frozen=True)
class Shape:
    layer: str
    rect: Rect


@dataclass(frozen=True)
class Label:
    net: str
    layer: str
    rect: Rect


@dataclass(frozen=True)
class Instance:
    cell: "Cell"
    x: int
    y: int


@dataclass
class Cell:
    name: str
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def add(self, layer, rect):
        self.shapes.append(Shape(layer, rect))
        return rect

    def box(self, layer, left, bottom, right, top):
        return self.add(layer, Rect(left, bottom, right, top))

    def label(self, net, layer, rect):
        self.labels.append(Label(net, layer, rect))

    def place(self, cell, x=0, y=0):
        instance = Instance(cell, x, y)
        self.instances.append(instance)
        return instance

    def via(self, lower, upper, x, y):
        # Draw one via centred at x, y with its landing pads
        half = MAGIC_VIA_NM // 2
        cut = Rect(x - half, y - half, x + half, y + half)
        self.add(VIAS[(lower, upper)], cut)
        return cut

    def bbox(self):
        boxes = [shape.rect for shape in self.shapes]
        for instance in self.instances:
            inner = instance.cell.bbox()
            if inner is not None:
                boxes.append(inner.moved(instance.x, instance.y))
        if not boxes:
            return None
        result = boxes[0]
        for box in boxes[1:]:
            result = result.union(box)
        return result

    def flat_shapes(self, dx=0, dy=0):
        for shape in self.shapes:
            yield Shape(shape.layer, shape.rect.moved(dx, dy))
        for instance in self.instances:
            yield from instance.cell.flat_shapes(dx + instance.x, dy + instance.y)

    def subcells(self):
        seen = []
        for instance in self.instances:
            for cell in instance.cell.subcells() + [instance.cell]:
                if all(cell is not known for known in seen):
                    seen.append(cell)
        return seen

    def port_names(self):
        return sorted({label.net for label in self.labels})


def metal_index(layer):
    return METALS.index(layer)


def via_stack(cell, lower, upper, x, y, area=False):
    # Stack vias from one metal to another at one point, the inner pads long enough for Mn.d where asked
    low, high = metal_index(lower), metal_index(upper)
    pad = MAGIC_VIA_NM // 2 + rule("metal_end_over_via")
    reach = pad
    if area:
        reach = -(-area_rule("metal_area") // (2 * pad)) // 2
        reach += (-reach) % 5
    for index in range(low, high):
        cell.via(METALS[index], METALS[index + 1], x, y)
        if index > low:
            cell.box(METALS[index], x - pad, y - reach, x + pad, y + reach)
