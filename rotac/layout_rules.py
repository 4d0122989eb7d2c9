"""Layout reading for the rule checks"""

import sys
import traceback
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    print(f"{sys.executable} has no klayout module, so the layout can't be checked; run the check with $PYTHON_EXE",
          file=sys.stderr)
    sys.exit(2)

# layer and datatype as the kit's DRC deck reads them (layers_def.drc)
LAYERS = {
    "Activ": (1, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "digiSub": (60, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}

GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    """A layout the checks can't judge. It must fail the check, never pass as clean."""


class Design:
    """The flattened top cell of a GDS file."""

    def __init__(self, path, top=None):
        path = Path(path)
        if not path.is_file():
            raise LayoutError(f"{path}: no such file")
        with path.open("rb") as stream:
            if stream.read(4) != GDS_HEADER:
                raise LayoutError(f"{path}: not a GDS file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise LayoutError(f"{path}: can't be read ({str(error).splitlines()[0]})") from None
        self.cell = self.top_cell(path, top)
        self.dbu = self.layout.dbu

    def top_cell(self, path, top):
        """The named cell, or the only top cell when no name is given."""
        if top:
            if not self.layout.has_cell(top):
                raise LayoutError(f"{path}: no cell {top}")
            return self.layout.cell(top)
        tops = self.layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LayoutError(f"{path}: name the top cell, the file has {len(tops)} top cells ({names})")
        return tops[0]

    def region(self, name):
        """Every shape of a layer under the top cell, flattened and merged."""
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def extent(self):
        """The top cell's bounding box as a region."""
        return db.Region(self.cell.bbox())

    def units(self, microns):
        """A length in database units."""
        return round(microns / self.dbu)

    def place(self, box):
        """The centre of a box in um."""
        centre = box.center()
        return centre.x * self.dbu, centre.y * self.dbu


def report(design, rule, box, what):
    """One violation line."""
    x, y = design.place(box)
    print(f"  {rule} at ({x:.3f}, {y:.3f}) um: {what}", flush=True)


def run(name, check):
    """Run a check on the layout named on the command line and exit with its verdict."""
    if len(sys.argv) not in (2, 3):
        print(f"usage: {name}.py LAYOUT.gds [TOP]", file=sys.stderr)
        sys.exit(2)
    try:
        design = Design(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else None)
        print(f"{name}: {sys.argv[1]}, top cell {design.cell.name}, grid {design.dbu} um", flush=True)
        count = check(design)
    except LayoutError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(2)
    except Exception:
        # Report a crash as a check that could not judge, never as a count of violations.
        traceback.print_exc()
        print(f"{name}: the check crashed", file=sys.stderr)
        sys.exit(2)
    print(f"violations = {count}")
    sys.exit(1 if count else 0)
