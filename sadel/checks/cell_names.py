"""Check that SPICE netlists and GDS libraries, taken together, define each cell name once or identically.

Blocks that are placed side by side end up in one netlist and one GDS library, where
a second definition under a name replaces the first without an error. Subcircuit
names are compared without regard to case, as ngspice reads them, and GDS cell names
as written. Exit status 0 is a pass, 1 a clash, 2 an input that cannot be read.
"""

import argparse
import sys
from pathlib import Path

import gdstk

# GDS coordinates are compared to this many decimals of a micrometre
DIGITS = 4


class CheckError(RuntimeError):
    pass


def logical_lines(path):
    """(line number, text) of a netlist with comments dropped and continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise CheckError(f"{path}:{number}: a continuation line with no line before it")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {text[1:].strip()}")
            continue
        lines.append((number, text))
    return lines


def subcircuits(path):
    """(name, definition) of every .subckt in a netlist, the definition being its ports and lines."""
    found, current = [], None
    for number, text in logical_lines(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise CheckError(f"{path}:{number}: .subckt inside {current[0]}")
            if len(words) < 2:
                raise CheckError(f"{path}:{number}: .subckt without a name")
            current = (words[1], tuple(words[2:]), [])
        elif keyword == ".ends":
            if current is None:
                raise CheckError(f"{path}:{number}: .ends outside a subcircuit")
            name, ports, body = current
            found.append((name, (ports, tuple(body))))
            current = None
        elif current is not None:
            current[2].append(" ".join(words))
    if current is not None:
        raise CheckError(f"{path}: .subckt {current[0]} has no .ends")
    return found


def rounded(points):
    return tuple((round(x, DIGITS), round(y, DIGITS)) for x, y in points)


def cell_content(cell):
    """Every shape, label and placement of a GDS cell, in a form that compares equal only if they are."""
    polygons = [(polygon.layer, polygon.datatype, rounded(polygon.points)) for polygon in cell.polygons]
    for path in cell.paths:
        polygons += [(polygon.layer, polygon.datatype, rounded(polygon.points)) for polygon in path.to_polygons()]
    labels = [(label.text, label.layer, label.texttype, rounded([label.origin]), label.anchor, label.rotation,
               label.magnification, label.x_reflection) for label in cell.labels]
    references = []
    for reference in cell.references:
        target = reference.cell if isinstance(reference.cell, str) else reference.cell.name
        repetition = reference.repetition
        references.append((target, rounded([reference.origin]), reference.rotation, reference.magnification,
                           reference.x_reflection, repr(repetition) if repetition.size > 1 else ""))
    return tuple(sorted(polygons)), tuple(sorted(labels)), tuple(sorted(references))


def gds_cells(path):
    """(name, content) of every cell of a GDS library."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    try:
        library = gdstk.read_gds(str(path))
    except (RuntimeError, OSError) as error:
        raise CheckError(f"{path} is not a readable GDS library: {error}") from None
    if not library.cells:
        raise CheckError(f"{path} holds no cell")
    return [(cell.name, cell_content(cell)) for cell in library.cells]


def clashes(definitions, kind, fold_case):
    """One line for each name that has more than one distinct definition among (file, name, definition)."""
    seen = {}
    for source, name, definition in definitions:
        key = name.lower() if fold_case else name
        seen.setdefault(key, {}).setdefault(definition, []).append(str(source))
    lines = []
    for key in sorted(seen):
        variants = list(seen[key].values())
        if len(variants) > 1:
            where = "; ".join(", ".join(sources) for sources in variants)
            lines.append(f"{kind} {key}: {len(variants)} different definitions ({where})")
    return lines


def check(netlists=(), libraries=()):
    if not netlists and not libraries:
        raise CheckError("no netlist or GDS library to check")
    spice = [(path, name, definition) for path in netlists for name, definition in subcircuits(path)]
    gds = [(path, name, content) for path in libraries for name, content in gds_cells(path)]
    return clashes(spice, "subcircuit", fold_case=True) + clashes(gds, "GDS cell", fold_case=False)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sadel.checks.cell_names", description=__doc__.splitlines()[0])
    parser.add_argument("--spice", nargs="*", default=[], type=Path, help="netlists")
    parser.add_argument("--gds", nargs="*", default=[], type=Path, help="GDS libraries")
    args = parser.parse_args(argv)
    try:
        found = check(args.spice, args.gds)
    except CheckError as error:
        print(f"cell names: cannot check: {error}", file=sys.stderr)
        return 2
    for line in found:
        print(line)
    count = len(args.spice) + len(args.gds)
    if found:
        print(f"cell names: FAIL, {len(found)} names defined differently in {count} files")
        return 1
    print(f"cell names: PASS, {count} files")
    return 0


if __name__ == "__main__":
    sys.exit(main())
