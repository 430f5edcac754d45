import argparse
import sys
from pathlib import Path

from . import primitives
from .cam import array as cam_array, circuit as cam_circuit, layout as cam_layout
from .dpi import layout as dpi_layout, schematic as dpi_schematic
from .neuron import layout as neuron_layout, schematic

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sadel")
    commands = parser.add_subparsers(dest="command", required=True)
    layout = commands.add_parser("layout", help="write every signed-off cell's GDS and SPICE, and the blocks' LEF")
    layout.add_argument("--gds", default="build/gds", type=Path)
    layout.add_argument("--spice", default="cells", type=Path)
    layout.add_argument("--lef", default="build/lef", type=Path)
    layout.add_argument("--list", action="store_true", help="print the cell names only")
    args = parser.parse_args(argv)

    cells = primitives.build()
    for cell in cells:
        if args.list:
            print(cell.name)
            continue
        try:
            cell.write_gds(args.gds / f"{cell.name}.gds")
            cell.write_spice(args.spice / f"{cell.name}.spice")
        except OSError as error:
            print(f"python -m sadel layout: {error}", file=sys.stderr)
            return 1
        print(f"{cell.name}: {args.gds / cell.name}.gds {args.spice / cell.name}.spice")
    if args.list:
        print(schematic.NAME)
        print(cam_circuit.NAME)
        print(dpi_schematic.NAME)
        print(cam_array.NAME)
        return 0
    neuron = neuron_layout.layout()
    cam = cam_layout.layout()
    synapse = dpi_layout.layout()
    array = cam_array.layout()
    gds = args.gds / f"{neuron.name}.gds"
    lef = args.lef / f"{neuron.name}.lef"
    cam_gds = args.gds / f"{cam.name}.gds"
    cam_lef = args.lef / f"{cam.name}.lef"
    synapse_gds = args.gds / f"{synapse.name}.gds"
    synapse_lef = args.lef / f"{synapse.name}.lef"
    array_gds = args.gds / f"{array.name}.gds"
    array_lef = args.lef / f"{array.name}.lef"
    try:
        neuron.write_gds(gds)
        neuron.write_lef(lef)
        spice = schematic.write(args.spice)
        cam.write_gds(cam_gds)
        cam.write_lef(cam_lef, cam_layout.DIRECTIONS)
        cam_spice = cam_circuit.write(args.spice)
        synapse.write_gds(synapse_gds)
        synapse.write_lef(synapse_lef)
        synapse_spice = dpi_schematic.write(args.spice)
        array.write_gds(array_gds)
        array.write_lef(array_lef, cam_array.DIRECTIONS)
        array_spice = cam_circuit.write(args.spice, array.name)
    except OSError as error:
        print(f"python -m sadel layout: {error}", file=sys.stderr)
        return 1
    print(f"{schematic.NAME}: {gds} {spice} {lef}")
    print(f"{cam_circuit.NAME}: {cam_gds} {cam_spice} {cam_lef}")
    print(f"{dpi_schematic.NAME}: {synapse_gds} {synapse_spice} {synapse_lef}")
    print(f"{array.name}: {array_gds} {array_spice} {array_lef}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
