"""Common-centroid placement of the unit sources in the core, with a ring of dummies."""

from dataclasses import dataclass

from necma.layout.geometry import LayoutError

CORE = 8
RING = CORE + 2
REFERENCE = "ref"
DUMMY = "dummy"
DIODE = "diode"

# one quadrant (rows 0 to 3 from the bottom, columns 0 to 3 from the left) of
# the bits that have four units or more; the corner at the centre is left for
# bits 1, 0 and the reference, and the other quadrants are its mirror images
QUADRANT = (
    (2, 5, 4, 5),
    (5, 3, 5, 4),
    (4, 5, 3, 5),
    (5, 4, 5, None),
)


def bit_name(index):
    return f"b{index}"


@dataclass(frozen=True)
class Placement:
    core: dict  # (row, column) in the core -> bit name
    ring: dict  # (row, column) in the whole matrix -> bit name, dummy or diode
    bits: int

    def units(self, name):
        return sorted(position for position, owner in self.core.items() if owner == name)

    def names(self):
        return [bit_name(index) for index in range(self.bits)] + [REFERENCE]

    def column_bits(self, column):
        """Bits with a unit in one core column, in bit order."""
        present = {owner for (row, place), owner in self.core.items() if place == column}
        return [name for name in self.names() if name in present]

    def centroid_offset(self, name, pitch_x=1.0, pitch_y=1.0):
        """Centroid of a bit's units from the core centre, in pitches or um."""
        units = self.units(name)
        if not units:
            raise LayoutError(f"bit {name} has no unit")
        centre = (CORE - 1) / 2
        row = sum(position[0] for position in units) / len(units) - centre
        column = sum(position[1] for position in units) / len(units) - centre
        return column * pitch_x, row * pitch_y


def place(bits=6):
    """The 8 x 8 core of a 6-bit array and its ring, with the diode in the bottom ring row."""
    if bits != 6:
        raise LayoutError(f"the common-centroid core is drawn for 6 bits, not {bits}")
    core = {}
    for row in range(4):
        for column in range(4):
            owner = QUADRANT[row][column]
            if owner is None:
                continue
            name = bit_name(owner)
            for place_row, place_column in ((row, column), (row, CORE - 1 - column),
                                            (CORE - 1 - row, column), (CORE - 1 - row, CORE - 1 - column)):
                core[(place_row, place_column)] = name

    # bit 1 on two centre-symmetric places, bit 0 and the reference on the other two
    core[(3, 3)] = bit_name(1)
    core[(4, 4)] = bit_name(1)
    core[(3, 4)] = bit_name(0)
    core[(4, 3)] = REFERENCE

    ring = {}
    for row in range(RING):
        for column in range(RING):
            if 1 <= row <= CORE and 1 <= column <= CORE:
                ring[(row, column)] = core[(row - 1, column - 1)]
            else:
                ring[(row, column)] = DUMMY
    ring[(0, RING // 2 - 1)] = DIODE
    placement = Placement(core, ring, bits)
    _verify(placement)
    return placement


def _verify(placement):
    """Every bit of four or more units is split equally over the quadrants in centre-symmetric pairs."""
    for index in range(placement.bits):
        name = bit_name(index)
        units = placement.units(name)
        if len(units) != 2 ** index:
            raise LayoutError(f"bit {name} has {len(units)} units, expected {2 ** index}")
        if 2 ** index < 4:
            continue
        quadrants = [0, 0, 0, 0]
        for row, column in units:
            quadrants[2 * (row >= CORE // 2) + (column >= CORE // 2)] += 1
            if placement.core.get((CORE - 1 - row, CORE - 1 - column)) != name:
                raise LayoutError(f"bit {name} at ({row}, {column}) has no centre-symmetric partner")
        if len(set(quadrants)) != 1:
            raise LayoutError(f"bit {name} is split {quadrants} over the quadrants")
    if len(placement.units(REFERENCE)) != 1:
        raise LayoutError("the reference cell must own exactly one unit")


def report(placement, pitch_x, pitch_y):
    lines = ["bit   units  centroid offset x, y (um)"]
    for name in placement.names():
        x, y = placement.centroid_offset(name, pitch_x, pitch_y)
        lines.append(f"{name:<5} {len(placement.units(name)):>5}  {x:+.3f}, {y:+.3f}")
    return "\n".join(lines)
