"""The any-match gate of a CAM array drawn as strips: one strip for each NAND of the tree
with its inverter, and a last strip with the final NAND, the latch and the evt gating."""

from dataclasses import replace

from ..strip import strip
from ..tech import GeneratorError
from . import circuit

GENERATOR = "sadel.cam.gate"

LATCH_N = ("latb/lat/vss", "held/lat/any", "held_b/held/vss", "loop/held_b/vss", "held/latb/loop",
           "syn_n_n0/evt/vss", "syn_n/held/syn_n_n0", "syn_in/syn_n/vss")
LATCH_P = ("latb/lat/vdd", "held/latb/any", "held_b/held/vdd", "loop/held_b/vdd", "held/lat/loop",
           "syn_n/held/vdd", "syn_n/evt/vdd", "syn_in/syn_n/vdd")
LATCH_TRACKS = ["any", "lat", "latb", "held", "held_b", "loop", "evt", "syn_n", "syn_in"]


def nand_keys(node, inputs):
    """The NAND's devices as drain/gate/source, the NMOS from vss up so that the stack chains."""
    nmos = []
    for index in reversed(range(len(inputs))):
        drain = node if index == 0 else f"{node}_n{index - 1}"
        source = "vss" if index == len(inputs) - 1 else f"{node}_n{index}"
        nmos.append(f"{drain}/{inputs[index]}/{source}")
    return nmos, [f"{node}/{net}/vdd" for net in inputs]


def tree(words):
    """(node, inputs) of every NAND of the tree, level by level, the last one driving any."""
    inputs, level, gates = [f"mlb{word}" for word in range(words)], 0, []
    while len(inputs) > circuit.FAN_IN:
        outputs, start = [], 0
        for index, size in enumerate(circuit.groups(len(inputs))):
            node = f"group{level}_{index}"
            gates.append((node, inputs[start:start + size]))
            outputs.append(f"{node}_b")
            start += size
        inputs, level = outputs, level + 1
    return gates + [("any", inputs)]


class Devices:
    """The gate subcircuit's devices, handed out once each by drain/gate/source."""

    def __init__(self, subcircuit):
        self.name, self.left = subcircuit.name, {}
        for fet in subcircuit.fets:
            self.left.setdefault(f"{fet.drain}/{fet.gate}/{fet.source}", []).append(fet)

    def take(self, model, keys):
        chosen = []
        for key in keys:
            found = [fet for fet in self.left.get(key, []) if fet.model == model]
            if not found:
                raise GeneratorError(f"{self.name} has no device {key} left to place")
            self.left[key].remove(found[0])
            chosen.append(found[0])
        return chosen

    def check_all_placed(self):
        left = sorted(key for key, fets in self.left.items() if fets)
        if left:
            raise GeneratorError(f"{self.name} leaves {', '.join(left)} unplaced")


def odd_multiple(height, pitch):
    """The least odd multiple of `pitch` that is at least `height`."""
    count = -(-height // pitch)
    return (count + (count % 2 == 0)) * pitch


def strips(words, pitch=0, width=0):
    """The gate's strips, the tree's first and the latch strip last, each a Cell with met3
    tracks. A tree strip's inputs reach its left edge and its output the right; every track
    of the latch strip that leaves it reaches the right edge.

    With `pitch`, every strip is made an odd multiple of it tall, so that in a stack of
    strips mirrored in turn the p+ ring sides fall on even multiples and the n+ ring sides
    on odd ones. `width` is a least width for all of them."""
    if words < 2:
        raise GeneratorError(f"an any-match gate needs two words or more, not {words}")
    devices = Devices(circuit.gate(words))
    plans = []
    for node, inputs in tree(words):
        nmos, pmos = nand_keys(node, inputs)
        if node == "any":
            nmos, pmos = nmos + list(LATCH_N), pmos + list(LATCH_P)
            plans.append((f"{circuit.gate_name(words)}_latch", nmos, pmos, inputs + LATCH_TRACKS, (),
                          tuple(inputs) + ("lat", "evt", "syn_in")))
        else:
            nmos, pmos = nmos + [f"{node}_b/{node}/vss"], pmos + [f"{node}_b/{node}/vdd"]
            plans.append((f"{circuit.gate_name(words)}_{node}", nmos, pmos,
                          inputs + [node, f"{node}_b"], tuple(inputs), (f"{node}_b",)))
    chosen = [(devices.take(circuit.NFET, nmos), devices.take(circuit.PFET, pmos))
              for _, nmos, pmos, _, _, _ in plans]
    devices.check_all_placed()

    cells = []
    for (name, _, _, tracks, left, right), (nmos, pmos) in zip(plans, chosen):
        cell = strip(name, nmos, pmos, tracks, width=width, left=left, right=right, generator=GENERATOR)
        height = cell.info["tile"].height
        if pitch and odd_multiple(height, pitch) != height:
            frame = cell.info["frame"]
            frame = replace(frame, p_inside=frame.p_inside + odd_multiple(height, pitch) - height)
            cell = strip(name, nmos, pmos, tracks, frame=frame, width=width, left=left, right=right,
                         generator=GENERATOR)
        cells.append(cell)
    return cells
