"""The library instances that the primitives sign-off holds to DRC, LVS and extraction."""

from .devices import mim_cap, mosfet
from .guard_ring import guard_ring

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

# (w, l): the 0.1 pF unit and a large plate
CAPACITORS = [
    (6.92, 6.92),
    (20, 20),
]


def build():
    cells = []
    for model, w, l, fingers in TRANSISTORS:
        device = mosfet(model, w, l, fingers)
        cells.append(guard_ring(device, name=device.name))
    for w, l in CAPACITORS:
        cells.append(mim_cap(w, l))
    for cell in cells:
        cell.generator = "sadel.primitives (python -m sadel layout)"
    return cells
