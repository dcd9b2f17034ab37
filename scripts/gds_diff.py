"""Compare two GDS files with KLayout's LayoutDiff, by geometry, layers, cells and texts.

Used when a layout script is refactored: a refactor that draws the same layout leaves the
GDS unchanged in everything but its timestamps. Usage: gds_diff.py A.gds B.gds [...pairs]
Exits 1 on a difference, 2 on a missing file.
"""
import sys

import klayout.db as db


def same(path_a, path_b):
    a, b = db.Layout(), db.Layout()
    a.read(path_a)
    b.read(path_b)
    diff = db.LayoutDiff()
    # Verbose prints each difference; the flags compare texts too, and shapes as polygons.
    flags = db.LayoutDiff.Verbose | db.LayoutDiff.WithMetaInfo
    return diff.compare(a, b, flags)


def main(args):
    if not args or len(args) % 2:
        print(__doc__)
        return 2
    status = 0
    for path_a, path_b in zip(args[::2], args[1::2]):
        try:
            equal = same(path_a, path_b)
        except RuntimeError as error:
            print(f"{path_a} {path_b}: cannot read: {error}")
            return 2
        print(f"{path_a} {path_b}: {'same' if equal else 'DIFFERENT'}")
        status |= 0 if equal else 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
