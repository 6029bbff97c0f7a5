"""The project's router: wires on fixed tracks, refused rather than overlapped."""

import klayout.db as db

from necma.kit import rule_nm
from necma.layout.geometry import Box, LayoutError

SPACING = {
    "met1": rule_nm("m1.2"),
    "met2": rule_nm("m2.2"),
    "met3": rule_nm("m3.2"),
}
WIDTH = {
    "met1": 230,
    "met2": 200,
    "met3": 330,
}


class RouteError(LayoutError):
    pass


class Router:
    """Every wire it draws, by layer and net, so that no two nets come closer than their spacing."""

    def __init__(self, builder):
        self.builder = builder
        self.nets = {layer: {} for layer in SPACING}

    def _region(self, layer, net):
        return self.nets[layer].setdefault(net, db.Region())

    def blocked(self, layer, box, net):
        """Whether box on layer comes too close to a wire of another net."""
        probe = db.Region(db.Box(box.x1, box.y1, box.x2, box.y2)).sized(SPACING[layer] - 1)
        for other, region in self.nets[layer].items():
            if other != net and not (region & probe).is_empty():
                return other
        return None

    def reserve(self, layer, shape, net):
        """Record a shape drawn elsewhere, such as a cell's pin, so that wires keep clear of it."""
        if isinstance(shape, Box):
            shape = db.Box(shape.x1, shape.y1, shape.x2, shape.y2)
        self._region(layer, net).insert(shape)

    def draw(self, layer, box, net):
        other = self.blocked(layer, box, net)
        if other is not None:
            raise RouteError(f"{net} on {layer} at {box} would come within {SPACING[layer]} nm of {other}")
        self.reserve(layer, box, net)
        return self.builder.rect(layer, box)

    def vertical(self, layer, x, y1, y2, net, width=None):
        half = (width or WIDTH[layer]) // 2
        return self.draw(layer, Box(x - half, min(y1, y2), x + half, max(y1, y2)), net)

    def horizontal(self, layer, y, x1, x2, net, width=None):
        half = (width or WIDTH[layer]) // 2
        return self.draw(layer, Box(min(x1, x2), y - half, max(x1, x2), y + half), net)


class Channel:
    """Parallel tracks at a fixed pitch, each held by at most one net over a span."""

    def __init__(self, name, positions):
        if len(set(positions)) != len(positions):
            raise RouteError(f"channel {name} repeats a track")
        self.name = name
        self.positions = list(positions)
        self.claims = {index: [] for index in range(len(self.positions))}

    def free(self, index, low, high, net):
        for claim_low, claim_high, owner in self.claims[index]:
            if owner != net and claim_low <= high and low <= claim_high:
                return False
        return True

    def claim(self, low, high, net, index=None):
        """A track free of other nets over low to high; the first free one unless index is given."""
        low, high = min(low, high), max(low, high)
        candidates = [index] if index is not None else range(len(self.positions))
        for candidate in candidates:
            if candidate is not None and self.free(candidate, low, high, net):
                self.claims[candidate].append((low, high, net))
                return self.positions[candidate]
        raise RouteError(f"channel {self.name} has no free track for {net} from {low} to {high}")
