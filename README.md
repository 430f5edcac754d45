# SADEL

SADEL is a Python library of gdstk layout generators for the SKY130 3.3 V and 5 V devices. A generator takes sizes in micrometres and returns a `Cell` that carries its layout, its labelled ports and its own SPICE subcircuit, so a block built from SADEL cells is extracted, compared and simulated by the standard open tools without hand edits.

## Set-up

Two commands cover the project. The first builds every layout and netlist from source and runs sign-off on every configuration in `signoff/`; the second runs the tests.

```
make signoff
make test
```

Either command first makes `build/venv` when it is missing and installs the project into it with `pip install -e ".[test]"`. Where `python3 -m venv` fails, python3-venv is installed from apt first, which needs root. Later runs reuse the venv and install again only after `pyproject.toml` changes. `make signoff` fails when a configuration ends in SIGNOFF FAIL or ERROR.

`make check` builds the layouts and runs the project's guard-ring check on every laid-out block with transistors, the neuron, the tag array and the synapse. `.ci/run` runs `make test`, `make signoff` and `make check` on a clean clone, prints the time of each and `signoff/pending`, and fails when any of them fails.

Required tools, found on `PATH`:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC with the kit's KLayout deck and Magic's full rules, LVS with Magic and netgen, extraction and the specification's benches. Only a run whose last line is `SIGNOFF PASS` is signed off. |
| ngspice 45 | the MIM capacitance check and the neuron's, tag array's and synapse's bench tests |
| OpenVAF | compiles the neuron's Verilog-A model for its test |
| Magic, netgen, KLayout | run by `signoff` |
| the sky130A process kit in `$PDK_ROOT` | models and rule decks |

Python 3.11 or newer with gdstk, the KLayout Python module (the `klayout` package, for the guard-ring check), pytest and pytest-xdist, which spreads `make test` over the cores, all of which the two commands install. The registry serves gdstk 1.0.3 and klayout 0.30.14, which are the versions used. The datasheets' plots are drawn with matplotlib (`pip install -e ".[doc]"`, 3.11.2 used), which neither command needs.

## Generators

| Generator | Draws |
|---|---|
| `mosfet(model, w, l, fingers)` | nfet_g5v0d10v5 and pfet_g5v0d10v5 at L 0.5 to 20 um, nfet_03v3_nvt at L 0.5 to 0.9 um, W 0.42 to 100 um a finger, 1 to 64 fingers |
| `guard_ring(cell)` | a closed contacted tap ring, p+ in the substrate or n+ in an n-well, tying the cell's body; refused where any diffusion lies over 14.915 um from the ring (the latch-up rules LU.2 and LU.3 as Magic applies them) |
| `mirror(model, w, l, ratio, fingers)` | a current mirror of integer ratios on one common-centroid row with dummies; an even finger count on every side, and a multiple of four on all but two |
| `diff_pair(model, w, l, fingers, style)` | a common-centroid pair, ABBA on one row or 2x2 on two, with dummies and a shared source; an even finger count a side |
| `mim_cap(w, l)` | a cap_mim_m3_1 plate of 1 to 30 um a side |
| `mim_array(groups)` | cap_mim_m3_1 units in named groups about a common centre, in a ring of dummies, up to 256 units in 16 groups |
| `via_stack(bottom, top)`, `sadel.route` | via stacks, wires and L-shaped routes with the width and spacing rules |
| `sadel.cam.array.layout(words, bits)` | a CAM array of any size: bit cells drawn for arrays (3.83 by 4.47 um each), words mirrored in pairs so that they share tap rows, the column periphery at the cell's width, the row periphery at its height, the any-match gate as strips, in one p+ ring |

Every size is on the 5 nm grid. A size outside these ranges, off the grid, or an unknown device raises `sadel.GeneratorError` with the parameter and the allowed range in its message. The W and L ranges are those of the kit's model bins. The latch-up reach also refuses a large device in a ring: a 5 V transistor of 40 fingers of 28.43/0.5 um is accepted and one of 28.44/0.5 um refused.

```python
import sadel

nmos = sadel.guard_ring(sadel.mosfet("nfet_g5v0d10v5", w=2, l=4, fingers=1))
nmos.write_gds("build/gds/nmos.gds")
nmos.write_spice("cells/nmos.spice")

mirror = sadel.mirror("nfet_g5v0d10v5", w=1, l=4, ratio=1, fingers=2)   # 2/4 a side, -ABBA-
pair = sadel.diff_pair("pfet_g5v0d10v5", w=2, l=2, fingers=2, body="vdd")

unit = sadel.mim_cap(6.92, 6.92)
unit.info["capacitance_ff"]     # 99.97, from C = 2.0 fF/um2 (W + 0.15)(L + 0.15)
```

The library manual, doc/sadel.rst, gives each generator's parameters, ports and drawing, and the signed-off instances with their figures.

## Sign-off

`signoff/primitives.toml` holds the library's instances to DRC, LVS and extraction. Each configuration includes its locked `signoff/NAME.limits.toml`, an exact copy of the specification. Items that are not met or not built yet are listed in `signoff/pending` with their reason, and no release is cut while it holds a row.

| Cells | Contents |
|---|---|
| nfet_g5v0d10v5 at 0.42/0.5, 1/1, 2/4, 2/1 x 4, 0.42/20, 25/0.5, 0.42/0.5 x 16, 0.7/0.6 x 3 | 5 V NMOS in a p+ ring |
| pfet_g5v0d10v5 at 0.42/0.5, 1/1, 2/4, 2/2 x 4, 0.42/20, 25/0.5, 0.42/0.5 x 16, 0.7/0.6 x 3 | 5 V PMOS in an n-well with an n+ ring |
| nfet_03v3_nvt at 0.42/0.5, 2/0.9, 2/0.9 x 4, 0.42/0.9, 25/0.5, 0.42/0.5 x 16, 0.7/0.6 x 3 | native NMOS in a p+ ring |
| cap_mim_m3_1 at 6.92 x 6.92, 20 x 20, 1 x 1, 1 x 30, 30 x 1 | the 0.1 pF unit, a 0.81 pF plate and the ends of the side range |
| nfet_g5v0d10v5 mirror at 1/4 x 2 a side, 1:1; pfet_g5v0d10v5 mirror at 1/4 x 2 in, 1:4 | the neuron's amplifier mirror and a ratioed PMOS mirror, each in its ring |
| pfet_g5v0d10v5 pair at 2/2 x 2 a side, ABBA, n+ ring on vdd; nfet_g5v0d10v5 pair at 2/2 x 2 a side, 2x2 | the neuron's input pair and a cross-coupled NMOS pair |
| cap_mim_m3_1 array of 12 units of 6.92 x 6.92 (Cmem 9, Cfb 1, Cr 2) in a ring of 18 dummies | the neuron's capacitors |

Sizes are W/L per finger in um, times the finger count. A cell's name spells its size, for example nfet_g5v0d10v5_w2_l1_f4 and cap_mim_m3_1_w6p92_l6p92.

The configuration adds one binding row of the project's own, the capacitance of the 0.1 pF unit from its extracted netlist (97 fF to 103 fF, at tt only because the capacitor corners move it by 14 %), so that the specification check has a measured row. The benches in benches/primitives/ measure the stretch rows of the locked limits on the extracted netlists. The mirror's ratio error is 0.79 % at its worst corner (ff_hot, limit 2 %), the pair's offset is 18.52 mV at 3 sigma over 30 samples (limit 20 mV), and the array's Cfb / (Cfb + Cmem) is 0.402 % from a tenth at its worst corner (ff_cold, limit 0.5 %), all from `signoff run signoff/primitives.toml` at commit 1ea0628.

## Integrate-and-fire neuron

`signoff/lif_neuron.toml` holds the reference paper's 13-transistor neuron to its specification. Its sizing (`python -m sadel.neuron.sizing`), schematic (`cells/lif_neuron.spice`, from `sadel.neuron.schematic`) and layout (`build/gds/lif_neuron.gds`, from `sadel.neuron.layout`) are built from the library's cells. The layout is clean in DRC and LVS, and every binding row is met on the extracted netlist at the five corners and over the threshold row's 30 mismatch samples.

| Row | Limit | Worst, extracted |
|---|---|---|
| supply_current | at most 1000 nA | 56.70 nA (ff_hot) |
| rate_linearity | at most 10 % | 3.62 % (ff_hot) |
| threshold_offset | at most 40 mV | 26.99 mV (tt, 3 sigma of 30 samples) |
| ripple_isi_shift | at most 5 % | 0.055 % (ss_hot) |
| refractory_range | at least 10 | 15.02 (ss_cold) |
| area | at most 4000 um2 | 2488.6 um2 |
| rate_5na (own) | 2.8 kHz to 4.2 kHz | 3.98 kHz (ff_hot), 3.02 kHz (ss_cold) |
| silent_at_rest (own) | no spike at Iinj = 0 | 0 |
| refractory_50na (own) | 17 us to 30 us | 20.62 us (ff_cold) |
| refractory_2na (own) | 280 us to 480 us | 316.4 us (ff_cold) |
| t_high_sizing (own) | 0.75 to 1.25 of the full form | 1.188 (ss_cold) |

The rows marked own are the project's, in `signoff/lif_neuron.toml`, and hold the rate, the refractory period at both ends and t_high, which the locked rows leave free. The figures are from `signoff run signoff/lif_neuron.toml` at commit fa78f72. The stretch rows rate_linearity_goal (2 %) and area_goal (2000 um2) are missed.

The same run plants four faults in a copy of the project and requires each to be caught. cmem_halved draws the array's Cmem group at 4 units, and rate_5na then reads 5.23 kHz to 6.91 kHz. cr_halved draws Cr at 1 unit, and refractory_50na reads 15.49 us at ff_cold. mirror_mis_sized draws MN7 at 0.5/8 in place of 2/4 (`tests/faults/mirror_mis_sized.patch`), which brings Ir down to about 12.5 nA, and rate_linearity then reads 12.2 % to 20.4 % against 3.12 % to 3.62 % without it. guard_ring_missing drops the diffusion of the NMOS island's p+ ring (`tests/faults/guard_ring_missing.patch`), which LVS does not see, and `make check` then fails on all 11 NMOS gates with "no closed p+ guard ring". The datasheet, doc/lif_neuron.rst, gives the circuit, pins and biases, the figures at every corner and at the crossing runs of `studies/crossings.sh` (outside CI), and the layout. The manual gives the equations, the chosen values, the bench definitions and the floorplan. The block's abstract is `lef/lif_neuron.lef`, which signoff's rebuilt check holds to a fresh build, and `models/lif_neuron.va` is its behavioural model.

## CAM tag array

`signoff/cam_tag.toml` holds the 4-word by 8-bit CAM tag block and its DPI synapse to their specification. `sadel.cam.circuit` types out the schematic `cells/cam_tag.spice`: the 10-transistor NOR bit cell, the column periphery (bit-line precharge, write driver, read inverter, search-line drivers), the row periphery (match-line precharge, sense inverter, keeper, match output), the latch that holds the any-match from the fall of `lat` and gates it with `evt`, and the synapse. `sadel.cam.patterns` writes the search and memory benches in `benches/cam_tag/` from the stored tags and the pattern list, and `python -m sadel.cam.measure search|memory` reads their figures. `sadel.cam.layout` draws the layout (`build/gds/cam_tag.gds`) from strips of `sadel.strip`, tiles that hold a row of NMOS in a p+ ring, a row of PMOS in an n+ ring and a metal 3 track for each net between them, and abut their neighbours ring to ring. The block is 206.57 by 90.875 um and is clean in DRC and LVS.

A search takes one cycle of 20 ns, and a write or a read one of 100 ns. The match lines precharge while `pre_n` and `se` are low (0 to 6 ns), the match outputs are sampled at 17 ns and `lat` is high from 12 ns to 18 ns. An evented search raises `evt` from 20 ns to 60 ns and lasts 60 ns. The search bench searches the tags' complements before the tags, so that each compare stack of every cell is the only path to vss in at least one single-bit miss, and strobes `evt` on only seven misses, where the synapse is checked. Both benches drive the `wd` pins through two logic-size inverters.

| Row | Limit | Worst, extracted | Run |
|---|---|---|---|
| match_pattern | 0 errors | 0 at every sample | E |
| match_pattern_corners (own) | 0 errors | 0 at every corner | D |
| write_read_pattern | 0 errors | 0 at every sample | A |
| write_read_pattern_corners (own) | 0 errors | 0 at every corner | C |
| search_cycle | at most 100 ns | 20 ns, the schedule's cycle | D |
| search_time (own) | at most 11 ns | 6.22 ns (ss_hot) | D |
| keeper_ratio (own) | at least 10 | 28.16 (fs_hot) | A |
| read_swing (own) | at least 2.21 V | 2.822 V (ss_cold) | C |
| read_disturb (own) | at most 0.65 V | 0.398 V (ff_hot) | C |
| write_time (own) | at most 40 ns | 0.632 ns (fs_hot) | C |

The rows marked own are the project's, in `signoff/cam_tag.toml`, and run at the seven corners without mismatch samples. Run A is `signoff run signoff/cam_tag.toml` at commit b5e5726, which ended in SIGNOFF PASS with the earlier 100 ns search schedule and before the `wd` buffers, so its samples of write_read_pattern are of the earlier memory bench. Run C is `signoff sim signoff/cam_tag.toml memory --samples 0 -j 2` at commit 48d4d42. Run D is `signoff sim signoff/cam_tag.toml search --samples 0 -j 4` and run E the same with `--corner tt` over the 20 samples, both at commit e77a1b0, before the search bench gained the `wd` buffers. Runs C, D and E are bench runs, not sign-offs. Only a run whose last line is `SIGNOFF PASS` is signed off, and for the 20 ns schedule that is the full sign-off that `.ci/run` makes. Of the stretch rows, search_cycle_goal (20 ns) is met and search_energy_goal (2 pJ) is missed at 12.82 pJ (ss_cold) to 14.23 pJ (ff_hot) in run D. The energy is the larger of the all-one search after the all-zero one and the all-zero search after the all-one one, each of which misses every word, over its 60 ns cycle.

The sign-off plants two faults, each of which must fail match_pattern. search_line_swapped exchanges sl and slb of column 3 where the array meets them (`tests/faults/search_line_swapped.patch`), and read 32 to 37 errors over the 20 samples in run A. compare_stack_open leaves out the via2 from the drain of word 0's sl-side compare stack in column 0 to its match line (`tests/faults/compare_stack_open.patch`), and `signoff sim signoff/cam_tag.toml search --corner tt --samples 0` on a patched copy of commit e77a1b0 read 1 error.

The sign-off is known to miss the following, each listed in the datasheet:

- The synapse pair's `vthr_syn` side with its drain open reads no error, because at the bench's 20 uA the pair runs in strong inversion and that side never conducts. `tests/test_cam_benches.py` keeps it as a strict expected failure until the synapse's own sign-off replaces this synapse in the neuron tile.
- A column without its bit-line precharge passes at tt and is caught by read_swing only at ss_cold and fs_hot.
- A bit cell's q access NMOS widened from 0.6 to 2.4 um passes at tt and is caught by read_disturb only at ss_hot and fs_hot.
- On the schematic at tt, neither of these nor a q pull-down narrowed from 1 to 0.42 um is seen, because the schematic's bit lines carry no wiring or junction capacitance. The sign-off judges the extracted netlist, where the narrowed pull-down fails read_disturb at tt.

`studies/cam_tag_crossings.sh` runs the search, memory and keeper benches on the extracted netlist at the crossings of supply, temperature and corner, outside CI. The datasheet, doc/cam_tag.rst, gives the operation with its timing, the pins, the figures at every corner, the faults and the layout, and the block's abstract is `lef/cam_tag.lef`, which signoff's rebuilt check holds to a fresh build. Bus pins are spelled without brackets (`wl0` to `wl3`, `match0` to `match3`).

## DPI synapse

`signoff/dpi_synapse.toml` holds the differential-pair-integrator synapse of the reference paper (section 2.2), with a pulse extender in front of its input switch, to its own specification. `python -m sadel.dpi.sizing` prints its hand figures, `sadel.dpi.schematic` writes `cells/dpi_synapse.spice` and `sadel.dpi.layout` draws `build/gds/dpi_synapse.gds` from the library's cells, with C1 and Cx over three bands of guard-ringed transistors. `python -m sadel.dpi.benches` writes the decay, rate, drive, supply, rest and power_up benches in `benches/dpi_synapse/`, and `python -m sadel.dpi.measure BENCH` reads their figures. Every bias is a current into a diode outside the block. The block is 41.22 by 27.52 um and clean in DRC and LVS.

| Row | Limit | Worst, extracted |
|---|---|---|
| tau_short | at most 5 ms | 4.03 ms (ss_hot) |
| tau_long | at least 50 ms | 68.6 ms (ff_cold) |
| rate_linearity | at most 10 % | 7.09 % (ss_hot) |
| drive_low | at most 2 nA | 1.628 nA (ss_hot) |
| drive_high | at least 8 nA | 9.87 nA (ff_cold) |
| rest_current | at most 20 pA | 0.091 pA (ff_hot) |
| rest_after_power_up (own row) | at most 20 pA | 0.092 pA (ff_hot) |
| output_mismatch | sigma/mean at most 0.15 | 0.116 (tt, 30 samples) |
| supply_current | at most 20 nA | 1.55 nA (ff_hot) |
| area | at most 1500 um2 | 1134.4 um2 |

The figures are from `signoff run signoff/dpi_synapse.toml` at commit 9225e6b, which ended in SIGNOFF PASS and caught the planted fault extender_bypassed (`tests/faults/extender_bypassed.patch`, the strobe on the input switch directly), whose drive_high read at most 3.6e-4 nA. The planted fault c1_on_vss (`tests/faults/c1_on_vss.patch`, C1 tied to vss) must fail rest_after_power_up. Of the stretch rows only supply_current_goal (2 nA) is met. The datasheet, doc/dpi_synapse.rst, gives the circuit, the biases with each diode's size, the benches, the figures at every corner, the crossing runs of `studies/dpi_synapse_crossings.sh` (outside CI), where every row held at all nine crossings, and the layout. The tag array keeps its own small synapse until the neuron tile replaces it with this block.

## CAM array

`studies/cam_array.toml` holds the 16-word by 16-bit CAM array to its specification, `signoff/cam_array.limits.toml`. `sadel.cam.array` draws it (`build/gds/cam_array.gds`) from the array bit cell of `sadel.cam.bitcell`, the column periphery of `sadel.cam.periphery`, the row periphery of `sadel.cam.rows` and the gate's strips of `sadel.cam.gate`, `sadel.cam.circuit` types out `cells/cam_array.spice`, and `sadel.cam.patterns` writes the search, memory and keeper benches in `benches/cam_array/`. The block is 132.575 by 97.93 um and clean in DRC and LVS.

```python
from sadel.cam import array

block = array.layout(16, 16)
block.write_gds("build/gds/cam_array.gds")
block.write_lef("build/lef/cam_array.lef", array.DIRECTIONS)
```

| Row | Limit | Worst, extracted |
|---|---|---|
| match_pattern | 0 errors | 0 at every corner |
| write_read_pattern | 0 errors | 0 at every corner |
| search_cycle | at most 50 ns | 20 ns |
| search_time | at most 20 ns | 4.374 ns (ss_hot) |
| search_energy | at most 200 fJ a bit | 139.02 fJ (ff_hot) |
| keeper_ratio | at least 10 | 32.52 (ss_hot) |
| area | at most 40000 um2 | 12983 um2 |

The figures are from `signoff run studies/cam_array.toml -j 6` at commit 3f3a5fb, at tt, ss_hot and ff_hot on the extracted netlist, which ended in SIGNOFF PASS and caught the planted fault compare_stack_open (`tests/faults/array_compare_stack_open.patch`, one compare stack's drain off its match line) with 1 error at each corner. The block still stands open: its sign-off is not part of `make signoff`, because its extracted benches would take CI past 60 minutes on two cores, and `signoff/pending` holds it as `cam_array:*`. Of the stretch rows only area_goal (20000 um2) is met. `python -m sadel.cam.hand NETLIST KEEPER_LOG SEARCH_DIR` sets the match line's fall and the all-miss energy against hand figures from the extracted capacitances, 0.757 and 0.794 of the measured values at tt in that run. The datasheet, doc/cam_array.rst, gives the circuit, the timing, the pins, the figures at each corner, the fault, the hand checks, the layout and the time budget.

## Checks of the project's own

`python -m sadel.checks.mim_capacitance NETLIST CELL --stated FF --percent 3` measures the capacitance between two ports of a capacitor subcircuit with ngspice at 1 MHz and the tt models, and exits 1 when it lies outside the stated value's band. The first port is driven and the current is read in the second, so neither plate's capacitance to the substrate counts. A subcircuit of more than two ports needs `--drive NET --sense NET`, and its other ports are held at 0 V. A missing netlist, subcircuit or port, a missing ngspice, a failed or timed-out run and an unreadable or zero result all exit 2. The tests hold both MIM cells and each group of the neuron's array to their stated values within 3 % on the extracted netlists, and the measurement itself to the kit's expression on the schematic netlists within 0.5 %.

`python -m sadel.neuron.measure rate|ripple|refractory --window START,STOP [--currents N,...] [--dir DIR]` computes the neuron benches' own figures (rate from spike counts, the linearity fit, the ISI shift and the refractory ratio) from the waveforms that the decks write, in `$SIGNOFF_DIR` unless `--dir` is given. A missing or garbled waveform exits 1 with no figures. A step in which the neuron stops firing gives a rate of 0 and a full miss of the row rather than an error.

`python -m sadel.checks.guard_ring GDS CELL [--ground vss] [--supply vdd]` reads a layout with the KLayout Python module and finds, for every gate (poly over diffusion), the closed ring of tap that encloses it: p+ outside an n-well for a gate under nsdm, n+ inside an n-well for one under psdm. Each ring must be contacted along its length (every point of it within 1 um of a licon and of an mcon, each covered by li and metal 1), closed on metal 1 around its gates, and on the net labelled with its supply and no other. It prints one line per ring, `ok` or `miss`, a line for each gate without a ring of its type, and a verdict. It exits 1 on any miss, and 2 for a missing or unreadable file, an unknown cell or a cell without transistors.

`python -m sadel.checks.cell_names --spice NETLISTS --gds LIBRARIES` reads netlists and GDS libraries together and prints each cell name that has more than one distinct definition among them, since in a joined netlist or library one block's cell would replace another's without an error. Subcircuit names are compared without regard to case, as ngspice reads them. It exits 1 on a clash, and 2 for a missing or unreadable file. `tests/test_cell_names.py` runs it over every netlist and GDS library that `python -m sadel layout` writes.
