from dataclasses import dataclass

from donor_lattice.sizing import geometry


@dataclass(frozen=True)
class Rectangle:
    width: float
    height: float

    @property
    def area(self):
        return self.width * self.height

    @property
    def perimeter(self):
        return 2 * (self.width + self.height)

    def grown(self, margin):
        return Rectangle(self.width + 2 * margin, self.height + 2 * margin)


# drawn as in layout/retina_pixel.tcl, lengths in um

def link_pwell(design):
    half_width = design.link_fingers * geometry.finger_pitch(design.link_l) / 2 + geometry.GUARD_SIDE
    height = geometry.check_finger_width(design.link_w, design.link_fingers) + geometry.GUARD_ENDS
    return Rectangle(2 * half_width, height)


def pwell_hole(design):
    return link_pwell(design).grown(geometry.HOLE_MARGIN)


def deep_nwell(design):
    return pwell_hole(design).grown(geometry.DEEP_NWELL_MARGIN)
