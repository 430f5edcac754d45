# SADEL

SADEL is a Python library of gdstk layout generators for the SKY130 3.3 V and 5 V devices. A generator takes sizes in micrometres and returns a `Cell` that carries its layout, its labelled ports and its own SPICE subcircuit, so a block built from SADEL cells is extracted, compared and simulated by the standard open tools without hand edits.

## Set-up

Two commands cover the project. The first builds every layout and netlist from source and runs sign-off on every configuration in `signoff/`; the second runs the tests.

```
make signoff
make test
```

Either command first makes `build/venv` when it is missing and installs the project into it with `pip install -e ".[test]"`. Where `python3 -m venv` fails, python3-venv is installed from apt first, which needs root. Later runs reuse the venv and install again only after `pyproject.toml` changes. `make signoff` fails when a configuration ends in SIGNOFF FAIL or ERROR.

`.ci/run` runs `make test` and then `make signoff` on a clean clone, prints the time of each and `signoff/pending`, and fails when either command fails.

Required tools, found on `PATH`:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC with the kit's KLayout deck and Magic's full rules, LVS with Magic and netgen, extraction and the specification's benches. Only a run whose last line is `SIGNOFF PASS` is signed off. |
| ngspice 45 | the MIM capacitance test |
| Magic, netgen, KLayout | run by `signoff` |
| the sky130A process kit in `$PDK_ROOT` | models and rule decks |

Python 3.11 or newer with gdstk and pytest, which the two commands install. The registry serves gdstk 1.0.3, which is the version used.

## Devices

| Generator | Device | L (um) | W per finger (um) |
|---|---|---|---|
| `mosfet` | sky130_fd_pr__nfet_g5v0d10v5 | 0.5 to 20 | 0.42 to 100 |
| `mosfet` | sky130_fd_pr__pfet_g5v0d10v5 | 0.5 to 20 | 0.42 to 100 |
| `mosfet` | sky130_fd_pr__nfet_03v3_nvt | 0.5 to 0.9 | 0.42 to 100 |
| `mim_cap` | sky130_fd_pr__cap_mim_m3_1 | side 1 to 30 | |

Every size is on the 5 nm grid. A size outside these ranges, off the grid, or an unknown device raises `sadel.GeneratorError` with the parameter and the allowed range in its message. The ranges are those of the kit's model bins, and the native device's bins end at L = 0.908 um.

```python
import sadel

nmos = sadel.guard_ring(sadel.mosfet("nfet_g5v0d10v5", w=2, l=4, fingers=1))
nmos.write_gds("build/gds/nmos.gds")
nmos.write_spice("cells/nmos.spice")

unit = sadel.mim_cap(6.92, 6.92)
unit.info["capacitance_ff"]     # 99.97, from C = 2.0 fF/um2 (W + 0.15)(L + 0.15)
```

A transistor is drawn with its fingers side by side. The gates are joined on a contacted poly bar above the channel and brought out on metal 1 (`g`), the sources are joined on a metal 1 bar below (`s`), and the drains on a metal 2 bar across the middle (`d`). The netlist holds one device line for each finger, at the drawn W and L, and never a multiplier. The thick-oxide marker covers the whole cell, guard ring included.

`guard_ring` places a closed tap ring around any cell, contacted to metal 1 along its whole length. An NMOS gets a p+ ring in the substrate and a PMOS an n+ ring in an n-well that covers the ring, and the transistor's body net `b` becomes the ring's net. A cell with diffusion must have a ring or a body tap, because the kit's latch-up rules and Magic's well-tap rules fail a lone diffusion.

The ring is drawn at the narrowest contacted widths that the rules allow: 0.17 um of tap and of li, because licon.7 and li.5 ask for their enclosure of the cut along the ring only, and 0.23 um of metal 1 (m1.4 on every side of the mcon). The metal 1 strap runs along the whole ring, where the kit's Magic generator stops at li. A ringed cell is smaller than the Magic generator's cell of the same device and size. The SADEL areas below are the bounding boxes that `signoff run signoff/primitives.toml` printed as `CELL.area_um2`, and the Magic areas are the bounding boxes of the GDS that the kit's generator wrote on this project's machine (Magic 8.3.629, `magic::gencell` with `guard 1` and the kit's defaults), which match the first review of the device generators within 0.01 um2.

| Device | W/L (um) x fingers | SADEL (um2) | Magic (um2) |
|---|---|---|---|
| nfet_g5v0d10v5 | 2/4 x 1 | 26.675 | 28.87 |
| nfet_g5v0d10v5 | 1/1 x 1 | 10.137 | 11.81 |
| nfet_g5v0d10v5 | 2/1 x 4 | 30.321 | 32.86 |
| pfet_g5v0d10v5 | 2/4 x 1 | 29.791 | 32.70 |
| pfet_g5v0d10v5 | 2/2 x 4 | 52.517 | 56.91 |
| nfet_03v3_nvt | 2/0.9 x 4 | 28.553 | 31.03 |
| pfet_g5v0d10v5 | 25/0.5 x 1 | 77.8 | 86.15 |

`mim_cap` draws the metal 3 bottom plate with a tab for its `bottom` pin, and the capm top plate strapped to metal 4 (`top`) on one via3 row for each 10 um of length or part of it. Magic's extraction adds 84 aF/um2 between metal 4 and metal 3 even where capm lies between them, so a metal 4 cover over the whole plate would add 4.5 % to a 0.1 pF unit in every extracted netlist. With straps the extracted unit measures 101.02 fF between its plates against 99.97 fF from the kit's expression, 1.1 % over (`signoff run signoff/primitives.toml`, row mim_unit_capacitance).

`via_stack(bottom, top, columns, rows)` stacks cuts from li up to metal 4, with each landing sized by its enclosure and minimum-area rules.

## Sign-off

`signoff/primitives.toml` holds the library's instances to DRC, LVS and extraction. Each configuration includes its locked `signoff/NAME.limits.toml`, an exact copy of the specification. Items that are not met or not built yet are listed in `signoff/pending` with their reason, and no release is cut while it holds a row.

| Cells | Contents |
|---|---|
| nfet_g5v0d10v5 at 0.42/0.5, 1/1, 2/4, 2/1 x 4, 0.42/20, 25/0.5, 0.42/0.5 x 16, 0.7/0.6 x 3 | 5 V NMOS in a p+ ring |
| pfet_g5v0d10v5 at 0.42/0.5, 1/1, 2/4, 2/2 x 4, 0.42/20, 25/0.5, 0.42/0.5 x 16, 0.7/0.6 x 3 | 5 V PMOS in an n-well with an n+ ring |
| nfet_03v3_nvt at 0.42/0.5, 2/0.9, 2/0.9 x 4, 0.42/0.9, 25/0.5, 0.42/0.5 x 16, 0.7/0.6 x 3 | native NMOS in a p+ ring |
| cap_mim_m3_1 at 6.92 x 6.92, 20 x 20, 1 x 1, 1 x 30, 30 x 1 | the 0.1 pF unit, a 0.81 pF plate and the ends of the side range |

Sizes are W/L per finger in um, times the finger count. A cell's name spells its size, for example nfet_g5v0d10v5_w2_l1_f4 and cap_mim_m3_1_w6p92_l6p92.

The configuration adds one binding row of the project's own, the capacitance of the 0.1 pF unit from its extracted netlist (97 fF to 103 fF, at tt only because the capacitor corners move it by 14 %), so that the specification check has a measured row. The stretch rows of the locked limits wait on the mirror, pair and array benches.

## Checks of the project's own

`python -m sadel.checks.mim_capacitance NETLIST CELL --stated FF --percent 3` measures the capacitance between the two ports of a capacitor subcircuit with ngspice at 1 MHz and the tt models, and exits 1 when it lies outside the stated value's band. The first port is driven and the current is read in the second, so neither plate's capacitance to the substrate counts. A missing netlist or subcircuit, a missing ngspice, a failed or timed-out run and an unreadable result all exit 2. The tests hold both MIM cells' extracted netlists to their stated values within 3 %, and the measurement itself to the kit's expression on the schematic netlists within 0.5 %.
