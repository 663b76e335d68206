# ==============================================================================
#  template.py  ·  row template numbers and the drawn cell box
# ==============================================================================

from __future__ import annotations

import math
import sys
from pathlib import Path

from usdyn.sources import ROOT, SourceError, Template, load_template

DIGITS = 4

# GDS layers that may cross the cell's box: rails, their mcons, the implant
# strips the next row continues, and a tap's widened nwell.
BOUNDARY = (235, 4)
CROSSING = {(68, 20), (68, 16), (68, 5), (67, 20), (67, 44), (67, 5), (67, 16),
            (93, 44), (94, 20), (64, 20)}


class TemplateError(Exception):
    """A template or a drawn cell that breaks the row's numbers."""


# ------------------------------------------------------------------------------
#  Template
# ------------------------------------------------------------------------------
def tap_reach_um(pitch_um: float) -> float:
    """Farthest distance from a point of the row to the nearer tap's diffusion centre."""
    return pitch_um / 2


def check(template: Template) -> None:
    """Raise TemplateError where the template's numbers disagree with each other."""
    width, height = template.site.width_um, template.site.height_um
    tracks = template.tracks
    count, y_pitch = tracks.count, tracks.y_pitch_um
    if round(count * y_pitch, DIGITS) != round(height, DIGITS):
        raise TemplateError(f"template: {count:g} tracks of {y_pitch} um make "
                            f"{count * y_pitch:.3f} um, not the row's {height} um")
    if round(tracks.x_pitch_um, DIGITS) != round(width, DIGITS):
        raise TemplateError(f"template: vertical track pitch {tracks.x_pitch_um} um is not "
                            "the site width")
    if round(2 * tracks.x_offset_um, DIGITS) != round(tracks.x_pitch_um, DIGITS) or \
            round(2 * tracks.y_offset_um, DIGITS) != round(y_pitch, DIGITS):
        raise TemplateError("template: tracks must sit half a pitch inside the cell")
    nwell = template.wells.nwell_y_um
    if not 0 < nwell < height:
        raise TemplateError(f"template: nwell_y_um {nwell} lies outside the row")
    pitch, limit = template.taps.tap_pitch_um, template.taps.latchup_distance_um
    sites = pitch / width
    if not math.isclose(sites, round(sites), abs_tol=1e-6):
        raise TemplateError(f"template: tap pitch {pitch} um is not a whole number of sites")
    if tap_reach_um(pitch) > limit:
        raise TemplateError(f"template: tap pitch {pitch} um leaves {tap_reach_um(pitch):.3f} um "
                            f"to the nearer tap, past the {limit} um of LU.2 and LU.3")


# ------------------------------------------------------------------------------
#  Drawn cell box
# ------------------------------------------------------------------------------
def cell_box(gds: Path, cell: str, template: Template) -> tuple[float, float]:
    """Width and height of a drawn cell from its boundary; raise where shapes stray."""
    import gdstk

    gds = Path(gds)
    if not gds.is_file():
        raise TemplateError(f"{gds}: no such GDS")
    try:
        library = gdstk.read_gds(str(gds))
    except Exception as error:                       # gdstk raises bare errors
        raise TemplateError(f"{gds}: unreadable GDS ({error})") from None
    top = {c.name: c for c in library.cells}.get(cell)
    if top is None:
        raise TemplateError(f"{gds}: no cell {cell}")
    polygons = top.get_polygons()
    boundaries = [p for p in polygons if (p.layer, p.datatype) == BOUNDARY]
    if len(boundaries) != 1:
        raise TemplateError(f"{cell}: {len(boundaries)} boundary shapes on 235/4, not one")
    (x1, y1), (x2, y2) = boundaries[0].bounding_box()
    height = template.site.height_um
    rail = template.rails.met1_width_um / 2
    for polygon in polygons:
        layer = (polygon.layer, polygon.datatype)
        if layer == BOUNDARY:
            continue
        (px1, py1), (px2, py2) = polygon.bounding_box()
        inside = px1 >= x1 - 1e-6 and px2 <= x2 + 1e-6 and py1 >= y1 - 1e-6 and py2 <= y2 + 1e-6
        if inside:
            continue
        within_rails = py1 >= y1 - rail - 1e-6 and py2 <= y2 + rail + 1e-6
        if layer not in CROSSING or not within_rails:
            raise TemplateError(f"{cell}: shape on {layer[0]}/{layer[1]} at ({px1:.3f}, {py1:.3f}) "
                                f"to ({px2:.3f}, {py2:.3f}) leaves the cell's box")
    width, tall = round(x2 - x1, DIGITS), round(y2 - y1, DIGITS)
    if round(x1, DIGITS) != 0 or round(y1, DIGITS) != 0:
        raise TemplateError(f"{cell}: boundary starts at ({x1}, {y1}), not the origin")
    if tall != round(height, DIGITS):
        raise TemplateError(f"{cell}: boundary is {tall} um tall, not the row's {height} um")
    return width, tall


def main(argv: list[str] | None = None) -> int:
    arguments = sys.argv[1:] if argv is None else argv
    try:
        template = load_template()
        check(template)
        for cell in arguments:
            width, height = cell_box(ROOT / "build" / "gds" / f"{cell}.gds", cell, template)
            print(f"{cell}: {width:.2f} x {height:.2f} um")
    except (TemplateError, SourceError) as error:
        print(f"usdyn.layout.template: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
