"""The library instances that the primitives sign-off holds to DRC, LVS and extraction."""

from .cam.bitcell import core
from .cam.periphery import columns
from .cam.rows import rows
from .devices import mim_cap, mosfet
from .diff_pair import diff_pair
from .guard_ring import guard_ring
from .mim_array import mim_array
from .mirror import mirror

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NATIVE = "sky130_fd_pr__nfet_03v3_nvt"

# (model, w, l, fingers): smallest, the neuron's sizes, a multi-finger device
TRANSISTORS = [
    (NFET, 0.42, 0.5, 1),
    (NFET, 2, 4, 1),
    (NFET, 1, 1, 1),
    (NFET, 2, 1, 4),
    (PFET, 0.42, 0.5, 1),
    (PFET, 2, 4, 1),
    (PFET, 1, 1, 1),
    (PFET, 2, 2, 4),
    (NATIVE, 0.42, 0.5, 1),
    (NATIVE, 2, 0.9, 1),
    (NATIVE, 2, 0.9, 4),
]

# the ends of each device's range: longest, widest, most fingers, odd fingers at odd sizes
for model, longest in ((NFET, 20), (PFET, 20), (NATIVE, 0.9)):
    TRANSISTORS += [
        (model, 0.42, longest, 1),
        (model, 25, 0.5, 1),
        (model, 0.42, 0.5, 16),
        (model, 0.7, 0.6, 3),
    ]

# (w, l): the 0.1 pF unit, a large plate, the smallest and the narrowest
CAPACITORS = [
    (6.92, 6.92),
    (20, 20),
    (1, 1),
    (1, 30),
    (30, 1),
]

# (model, w, l, ratio, input fingers): the neuron's amplifier mirror at 2/4 a side, a 1:4 PMOS
MIRRORS = [
    (NFET, 1, 4, 1, 2),
    (PFET, 1, 4, 4, 2),
]

# (model, w, l, fingers a side, style, body): the neuron's input pair, a 2x2 NMOS pair
PAIRS = [
    (PFET, 2, 2, 2, "abba", "vdd"),
    (NFET, 2, 2, 2, "cross", "b"),
]

# the neuron's capacitors on 0.1 pF units: Cmem, Cfb and Cr
NEURON_CAPACITORS = [
    {"name": "cmem", "units": 9, "top": "vmem", "bottom": "vss"},
    {"name": "cfb", "units": 1, "top": "vmem", "bottom": "vout"},
    {"name": "cr", "units": 2, "top": "vout", "bottom": "vss"},
]
ARRAYS = [
    dict(groups=NEURON_CAPACITORS, w=6.92, l=6.92, dummy_net="vss"),
]

# (words, bits) of CAM cores: an even count, whose ring closes on a p+ row, and an odd one
CORES = [
    (2, 2),
    (3, 2),
]

# words of CAM row stacks: an odd count, whose top row is an n+ row
ROWS = [3]

# bits of CAM column peripheries, two so that the tiles' joins are checked
COLUMNS = [2]


def build():
    cells = []
    for model, w, l, fingers in TRANSISTORS:
        device = mosfet(model, w, l, fingers)
        cells.append(guard_ring(device, name=device.name))
    for w, l in CAPACITORS:
        cells.append(mim_cap(w, l))
    for model, w, l, ratio, fingers in MIRRORS:
        cells.append(mirror(model, w, l, ratio, fingers))
    for model, w, l, fingers, style, body in PAIRS:
        cells.append(diff_pair(model, w, l, fingers, style, body=body))
    for options in ARRAYS:
        cells.append(mim_array(**options))
    for words, bits in CORES:
        cells.append(core(words, bits))
    for words in ROWS:
        cells.append(rows(words))
    for bits in COLUMNS:
        cells.append(columns(bits))
    for cell in cells:
        cell.generator = "sadel.primitives (python -m sadel layout)"
    return cells
