"""Netlists of blocks drawn from library cells, each listed as (instance, cell, nets)."""


def kit_devices(parts):
    """Every kit device of the parts as (model, nets, parameters), nets named at the top."""
    found = []
    for instance, cell, nets in parts:
        for device in cell.instances:
            renamed = tuple(nets.get(net, f"{instance}.{net}") for net in device.nets)
            found.append((device.model, renamed, device.params))
    return found


def netlist(name, pins, generator, parts):
    """The block's subcircuit after one definition of each library cell it uses."""
    lines = [f"* {name}, written by {generator}"]
    definitions = {}
    body = []
    for instance, cell, nets in parts:
        missing = [pin for pin in cell.pins if pin not in nets]
        if missing:
            raise ValueError(f"{instance}: pins {', '.join(missing)} of {cell.name} are not connected")
        definitions.setdefault(cell.name, cell.spice().split("\n", 1)[1])
        body.append(f"X{instance} {' '.join(nets[pin] for pin in cell.pins)} {cell.name}")
    for text in definitions.values():
        lines.append(text.rstrip("\n"))
    lines.append(f".subckt {name} {' '.join(pins)}")
    lines += body
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
