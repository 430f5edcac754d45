SADEL library manual
====================

SADEL draws SKY130 layout in Python with gdstk. Every generator takes sizes in micrometres and returns a ``Cell`` that holds its shapes, its labelled ports and its own SPICE subcircuit, with one device line for each drawn finger or capacitor unit and never a multiplier. Sizes are on the 5 nm grid. A size that the kit cannot model or draw raises ``sadel.GeneratorError``, whose message names the parameter and its allowed range. The same inputs give byte-identical GDS and SPICE.

The figures below come from ``signoff run signoff/primitives.toml`` (signoff 1.6c) at commit 1ea0628 on the extracted netlists, unless a row names another run. Areas are bounding boxes of all drawn layers, guard ring included, as that run printed them (``CELL.area_um2``).

Cells
-----

.. list-table::
   :header-rows: 1

   * - Member
     - Meaning
   * - ``name``
     - the cell and subcircuit name, which spells the generator's sizes (for example ``nfet_g5v0d10v5_w2_l1_f4``)
   * - ``pins``
     - the subcircuit's pins in order
   * - ``ports``
     - ``Port(net, layer, box)`` for every labelled pin shape, in nm
   * - ``instances``
     - the device lines in drawn order
   * - ``info``
     - the generator's records (device, finger pattern, gate boxes, ring, capacitance)
   * - ``write_gds(path)``, ``write_spice(path)``
     - the layout with pin shapes and labels on datatypes 16 and 5, and the netlist, whose first line names its generator
   * - ``obstruct(layer, box)``, ``write_lef(path, directions)``
     - an area to obstruct on a metal beyond what is drawn there, and the LEF abstract, whose OBS covers every drawn metal and obstructed area with holes filled, less the ports

``Cell.place(other, dx, dy, nets, ports, flip)`` copies another cell's shapes, obstructions and devices, renaming nets and, with ``flip``, mirroring it about the x axis first.

Transistors
-----------

``mosfet(model, w, l, fingers=1, name=None)`` draws a transistor of ``fingers`` fingers of ``w`` by ``l`` side by side on one diffusion.

.. list-table::
   :header-rows: 1

   * - Device
     - L (um)
     - W per finger (um)
     - Fingers
   * - ``nfet_g5v0d10v5``
     - 0.5 to 20
     - 0.42 to 100
     - 1 to 64
   * - ``pfet_g5v0d10v5``
     - 0.5 to 20
     - 0.42 to 100
     - 1 to 64
   * - ``nfet_03v3_nvt``
     - 0.5 to 0.9
     - 0.42 to 100
     - 1 to 64

The ranges are those of the kit's model bins. The gates are joined on a contacted poly bar above the channel, the sources on a metal 1 bar below and the drains on a metal 2 bar across the middle.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - ``d``
     - met2
     - drains
   * - ``g``
     - met1
     - gates
   * - ``s``
     - met1
     - sources
   * - ``b``
     - none
     - body, tied by the guard ring

The thick-oxide marker covers every 5 V device and the native device's LVTN and LVID markers cover its diffusion, because a native gate without LVID extracts as ``nfet_05v0_nvt``. A bare transistor leaves its body untied, so a signed-off transistor always stands in a guard ring.

Twenty-three transistors are signed off, each in its ring. They are every device at its smallest size, at its longest L, at W = 25 um and with 16 fingers, at 0.7/0.6 with three fingers, and the neuron's sizes 2/4 and 1/1. Each passes DRC in the kit's KLayout deck and Magic's full rules, LVS with pins and sizes, and extraction.

Guard rings
-----------

``guard_ring(cell, kind=None, net=None, name=None, clearance=370)`` draws a closed tap ring around any cell. A transistor or a composite built of one gets a p+ ring in the substrate when it is an NMOS and an n+ ring in an n-well that covers the ring when it is a PMOS, and its body net ``b`` becomes the ring's net (``b`` unless ``net`` names another). Another cell needs ``kind`` ("p" or "n"). ``clearance`` is the gap in nm between the cell's drawn layers and the ring's inside edge, at least the 370 nm of difftap.15b.

The ring is drawn at the narrowest contacted widths that the rules allow: 0.17 um of tap and of li, because licon.7 and li.5 ask for the enclosure of the cut along the ring only, and 0.23 um of metal 1 over the mcon (m1.4). The metal 1 strap runs along the whole ring and carries the ring's port. The kit's Magic generator draws a 0.29 um tap and stops at li, so a SADEL cell is smaller for the same device and size:

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um) x fingers
     - SADEL (um2)
     - Magic (um2)
   * - nfet_g5v0d10v5
     - 2/4 x 1
     - 26.675
     - 28.87
   * - nfet_g5v0d10v5
     - 1/1 x 1
     - 10.137
     - 11.81
   * - nfet_g5v0d10v5
     - 2/1 x 4
     - 30.321
     - 32.86
   * - pfet_g5v0d10v5
     - 2/4 x 1
     - 29.791
     - 32.70
   * - pfet_g5v0d10v5
     - 2/2 x 4
     - 52.517
     - 56.91
   * - nfet_03v3_nvt
     - 2/0.9 x 4
     - 28.553
     - 31.03
   * - pfet_g5v0d10v5
     - 25/0.5 x 1
     - 77.8
     - 86.15

The Magic areas are the GDS bounding boxes of the kit's generator (Magic 8.3.629, ``magic::gencell`` with ``guard 1`` and the kit's defaults) on this project's machine.

A ring ties only the diffusion within its reach. Magic's full rules grow the tap contacts' reach by 14.915 um for LU.2 and LU.3, and a diffusion point is reached when it lies that close to one side of the ring. ``guard_ring`` refuses a cell with diffusion farther in, naming the distance. Magic passed an NMOS of 40 fingers of 28.43/0.5 at a reach of 14.915 um and failed 28.44/0.5 at 14.917 um, which a test holds. A large device must therefore be drawn in more, narrower fingers, or in rows with taps of their own.

Routes and via stacks
---------------------

``via_stack(bottom, top, columns=1, rows=1, stretch=None)`` stacks cuts between two of li, met1, met2, met3 and met4. Each landing is sized by its cut's enclosure rules and grows to its layer's minimum area along its longer side, or along ``stretch``.

``sadel.route`` draws on a cell with the width and spacing rules of ``sadel.tech``:

.. list-table::
   :header-rows: 1

   * - Function
     - Draws
   * - ``wire(cell, layer, start, end, width=None, allowed=None)``
     - a horizontal or vertical wire between two points in nm, at the layer's minimum width unless given, with square ends
   * - ``via(cell, bottom, top, x, y, columns, rows, allowed, stretch, joined)``
     - a via stack centred on a point, returning its landings
   * - ``l_route(cell, start, end, layers, horizontal_first=True)``
     - a horizontal and a vertical leg, on two layers joined by a via stack at the corner where they differ
   * - ``connect(cell, first, second, layer)``
     - an L-shaped route between two ports on one layer, with via stacks down to each port's layer

Every shape is checked against the shapes of its layer already in the cell. One that it touches counts as joined, and one that it does not touch must stand at least the layer's spacing away, or ``GeneratorError`` names both. With ``allowed`` only the listed shapes may be touched, so a wire across a shape of another net is refused. Shapes that touch one of ``joined`` are of the same net and need no spacing.

Finger rows
-----------

Mirrors, pairs and the transistor itself are rows of fingers drawn by ``sadel.row.draw``. A pattern such as ``-ABBA-`` gives each finger a role (its drain and gate nets), and ``-`` marks a dummy. Neighbouring fingers share their source or drain column, so fingers of two different drains meet only at a source column, and ``sadel.row.column_nets`` refuses a pattern that breaks this. Drains are joined on metal 2 tracks over the diffusion, one for each drain net. Gates are joined on one contacted poly bar where every real finger has the same gate, and otherwise each finger has its own contact and each gate net a metal 2 track above. A dummy stands at each end of a composite. Both its columns are on the net of the column that it shares, so it is shorted and carries no current, and its poly runs down to a contact in the source bar.

``sadel.row.common_centroid(counts)`` orders the fingers as a palindrome, so that every side's gates share one centroid. Inside the row the fingers go in pairs that share a drain column. At most one side can have an odd number of pairs, and it takes the middle. Otherwise one side can take both ends as single fingers. Any other count is refused, so every side needs an even finger count, and every side but two a multiple of four. An odd count on any side is refused, because two fingers of different drains can meet only at a source column.

Current mirror
--------------

``mirror(model, w, l, ratio=1, fingers=2, ring=True, name=None)`` draws a diode-connected input of ``fingers`` fingers and, for each output, ``ratio`` times as many, interdigitated about one centroid. ``ratio`` is an integer or a tuple of integers, one for each output. The input's drain track is strapped to the shared gate bar on metal 2. The dummies' gates are on ``s``. ``model`` is ``nfet_g5v0d10v5`` or ``pfet_g5v0d10v5``, and a row holds at most 64 fingers besides its dummies.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - ``in``
     - met2 (drain track) and met1 (gate bar)
     - input current, drain and gate of the input
   * - ``out``, or ``out1`` and so on
     - met2
     - output drains
   * - ``s``
     - met1
     - sources
   * - ``b``
     - met1 (ring)
     - body

A 1:1 mirror with two fingers a side is drawn ``-ABBA-``, with the input on the outside. A 1:4 mirror with two input fingers is drawn ``-BBBBAABBBB-``.

.. list-table::
   :header-rows: 1

   * - Instance
     - Pattern
     - Area (um2)
     - Ratio error
   * - ``nfet_g5v0d10v5_mirror_w1_l4_f2_r1``, the neuron's amplifier mirror, 2/4 a side
     - ``-ABBA-``
     - 95.526
     - 0.167 % to 0.793 % over the five corners, worst at ff_hot (stretch row mirror_ratio_error, at most 2 %)
   * - ``pfet_g5v0d10v5_mirror_w1_l4_f2_r4``, 1:4
     - ``-BBBBAABBBB-``
     - 202.882
     - not benched

The ratio error is ``|Iout / Iin - 1|`` at 100 nA in with the output held at 1.0 V (``benches/primitives/mirror.sp``). Most of it is the output's higher drain voltage. With the output held at the input's voltage the same bench reads under 0.01 % on the schematic, and the 1:4 mirror gives a ratio of 4.000 (``tests/test_benches.py``).

Differential pair
-----------------

``diff_pair(model, w, l, fingers=2, style="abba", ring=True, body="b", name=None)`` draws two sides of ``fingers`` fingers each on a shared source, with a dummy at each end of every row. Style ``abba`` places both sides on one common-centroid row. Style ``cross`` places them on two rows that share their source bar, side 1 on the left of the upper row and the right of the lower, and joins the rows with four metal 3 risers. It needs an even finger count, half of each side on each row, and it uses metal 3, so it cannot lie under a MIM array. ``body`` names the ring's net.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - ``d1``, ``d2``
     - met2
     - drains of sides 1 and 2
   * - ``g1``, ``g2``
     - met2
     - gates of sides 1 and 2
   * - ``s``
     - met1
     - shared source
   * - ``body``
     - met1 (ring)
     - body

.. list-table::
   :header-rows: 1

   * - Instance
     - Pattern
     - Area (um2)
     - Offset, 3 sigma
   * - ``pfet_g5v0d10v5_pair_abba_w2_l2_f2``, the neuron's input pair, 2 x 2/2 a side, n+ ring on ``vdd``
     - ``-ABBA-``
     - 81.848
     - 18.52 mV over 30 samples (stretch row pair_offset, at most 20 mV)
   * - ``nfet_g5v0d10v5_pair_cross_w2_l2_f2``, 2x2
     - ``-AB-`` over ``-BA-``
     - 87.556
     - not benched

The offset is the gate difference for equal drain currents at 25 nA a side (``benches/primitives/pair.sp``, drains at 0.6 V and the first gate at 1.2 V). The kit gives a threshold mismatch of 12 mV um times the square root of 2 over the area of one side, 6.0 mV for the 8 um2 a side, so 3 sigma is 18 mV and the stretch row has little margin. Thirty fixed-seed samples spread widely around that value. The same seeds gave 10.75 mV on the schematic (``signoff sim signoff/primitives.toml pair --schematic`` at commit 1ea0628). The extracted netlist lists the devices in another order (dummy, A, dummy, B, B, A against the schematic's dummy, A, B, B, A, dummy), so the same draws land on other devices. Three hundred samples on the schematic gave a sigma of 6.14 mV and a 3 sigma of 17.90 mV (``signoff sim signoff/primitives.toml pair --schematic --samples 300`` at commit 1ea0628, held within 15 % of the hand value by ``tests/test_benches.py``). Without mismatch the offset is -0.02 mV on the schematic at tt (the same command with ``--samples 0 --corner tt``).

MIM capacitor
-------------

``mim_cap(w, l, name=None)`` draws a ``cap_mim_m3_1`` of ``w`` by ``l`` um, each side from 1 to 30 um. The bottom plate is metal 3 with a tab for its ``bottom`` port. The capm top plate is strapped to metal 4 (``top``) on one via3 row for each 10 um of length or part of it. The stated capacitance follows the kit's expression C = 2.0 fF/um2 (W + 0.15)(L + 0.15), so a 0.1 pF unit is 6.92 um square.

Magic's extraction adds 84 aF/um2 between metal 4 and metal 3 even where capm lies between them, so a metal 4 cover over the whole plate would add 4.5 % to a 0.1 pF unit. With straps the extracted unit measures 101.02 fF between its plates against 99.97 fF stated (row mim_unit_capacitance, 97 fF to 103 fF at tt). The capacitor corners move every unit by 14 %.

.. list-table::
   :header-rows: 1

   * - Instance
     - Area (um2)
   * - ``cap_mim_m3_1_w6p92_l6p92``, the 0.1 pF unit
     - 56.16
   * - ``cap_mim_m3_1_w20_l20``
     - 435.61
   * - ``cap_mim_m3_1_w1_l1``
     - 2.4064
   * - ``cap_mim_m3_1_w1_l30``
     - 75.094
   * - ``cap_mim_m3_1_w30_l1``
     - 39.526

MIM arrays
----------

``mim_array(groups, w=6.92, l=6.92, dummies=True, dummy_net="vss", columns=None, name=None)`` draws ``cap_mim_m3_1`` units of ``w`` by ``l`` um in named groups on one pitch. Each group is a dict with the keys ``name``, ``units``, ``top`` and ``bottom``, where ``top`` and ``bottom`` name the nets of its plates. Units stand 1.74 um apart in both directions, which keeps two bottom plates of different nets 1.2 um apart (capm.2b) even where one carries a tab, so every unit sees the same neighbours whatever their nets. Unless ``dummies`` is false a ring of dummy units surrounds the active ones, and slots that no group fills hold dummies too. Both plates of a dummy are on ``dummy_net``, tied by two via3 beside a corner on the array's outer side.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Default
   * - ``groups``
     - 1 to 16 groups, 1 to 256 units in all
     -
   * - ``w``, ``l``
     - 1 to 30 um; units under about 2.5 um a side leave a dummy no room for its tie
     - 6.92
   * - ``dummies``
     - True or False
     - True
   * - ``dummy_net``
     - a lower-case name
     - vss
   * - ``columns``
     - 1 to the number of units
     - the shape with the fewest empty slots, at most twice as wide as high or as high as wide, then the others in turn

Units are placed in pairs that mirror each other through the array's centre, the smallest group first and nearest the centre, so a group of an even count has its centroid on the centre. A group of an odd count also takes one slot alone: the centre slot where both sides of the array are odd, else the mate that an earlier odd group left, else one slot of the nearest pair. Its centroid then lies off the centre by that slot's distance over its count.

Every active unit's top plate is strapped on one met4 row of via3 through its centre. Neighbours whose top plates share a net are bridged across the gap, and the other joins and each net's way to the array's edge are routed on met4 along the gaps and across dummies. A step along a unit's centre line over a bottom plate of another net costs the router three times one along a gap, because Magic's extraction couples met4 to met3 there even through capm. A bottom plate reaches met4 through two via3 beside a corner of its capm, so a net that is the top plate of one group and the bottom plate of another is joined inside the array. Same-net plates merge across each gap on two 1 um strips set in from its ends, so that met4 crossing the middle of a gap sees no bottom plate. The array uses met3 and met4 only and can lie over transistors wired on met1 and met2.

The nets are joined one at a time, and an attempt fails where a net cannot be joined without crossing another. Up to 24 orders of the nets are tried on each column count. A given ``columns`` is tried alone, and its first failure raises ``GeneratorError``. Without it every column count that keeps the array no more than twice as wide as high is tried, ordered by empty slots and then by the difference of columns and rows, with shapes more than twice as high as wide last. The first of them is the default shape. A strip of one or two columns has no empty slot, but it spreads each group far from the centre and its ring holds more dummies (seven active units take 27 slots with their ring in one column, 24 in four), so it is never the default. The search ends at the first array that routes or after 120 attempts in all (``ATTEMPTS_MAX``), and its ``GeneratorError`` names the column counts tried and the default shape's first failure. Each attempt is bounded by the array's size, so the count bounds the whole search.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - a net on the top plate of a group, or the dummy net
     - met4
     - the array's edge, or a dummy's tie
   * - a net on bottom plates only
     - met3
     - the margin of a plate, at the array's edge where the net reaches it

The netlist holds one device line for each unit, dummies included, top plate first, in rows from the bottom left. ``cell.info["groups"]`` gives each group's count, nets, stated capacitance (its units times the kit's expression), positions and centroid, ``cell.info["dummies"]`` the same for the dummies, and ``cell.info["centre_nm"]`` the array's centre.

The neuron's array, ``mim_array_cmem9_cfb1_cr2_w6p92_l6p92``, holds Cmem (9 units, vmem over vss), Cfb (1 unit, vmem over vout) and Cr (2 units, vout over vss) in 4 by 3 active units inside a ring of 18 dummies on vss. Cr's centroid is on the centre, Cfb lies half a pitch (4.33 um) off because a single unit cannot sit at the centre of an even-sided array, and Cmem lies 0.48 um off. The array measures 2220 um2 with its ring and 865 um2 without it.

Each group measured between its two nets on the extracted netlist, with the third net held at 0 V (``python -m sadel.checks.mim_capacitance`` after ``signoff extract``, tt), is within 3 % of its stated value, as ``tests/test_mim_capacitance.py`` requires. Cr has little margin.

.. list-table::
   :header-rows: 1

   * - Group
     - Stated (fF)
     - Extracted (fF)
     - Difference
   * - Cmem
     - 899.73
     - 916.71
     - +1.89 %
   * - Cfb
     - 99.97
     - 102.00
     - +2.03 %
   * - Cr
     - 199.94
     - 205.87
     - +2.97 %

``benches/primitives/mim.sp`` drives vmem at 1 MHz with vout and vss at 0 V, and takes Cfb from the current into vout and the total from vmem's own current. The figures below are from ``signoff run signoff/primitives.toml`` at commit 1ea0628 on the extracted netlist, against the stretch row mim_ratio_error of at most 0.5 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cfb (fF)
     - vmem in all (fF)
     - Ratio error
   * - tt
     - 102.00
     - 1023.56
     - 0.350 %
   * - ss_cold
     - 116.51
     - 1168.68
     - 0.306 %
   * - ff_cold
     - 88.63
     - 889.84
     - 0.402 %

The ratio is low at every corner. Magic gives met4 edges capacitance to the substrate even over a met3 plate, 0.35 fF for an 8 um met4 strip over a 10 um plate against 0.63 fF with no plate, so each unit's strap adds to vmem's total without adding to Cfb.

Strips
------

``sadel.strip.strip(name, nmos, pmos, tracks, ...)`` draws a tile of logic or analog devices that abuts others of its kind. Its NMOS stand upright in a row inside a p+ ring on vss, its PMOS stand upside down in a row inside an n+ ring on vdd above, and the channel between the two rings holds one horizontal metal 3 track for each net, in the order of ``tracks`` from the bottom up (``None`` leaves a track empty). Each device is a one-finger ``mosfet``. Its gate, its drain and its source reach the net's track on a vertical metal 2 stub with a via2 at the top, and a source on its own ring's rail is strapped to the ring on metal 1 instead. A drain that feeds only the next device's source, as inside a NAND stack, is joined to it on metal 1 and takes no track. The gate's via stands left of each device on its gate bar, and devices follow each other at their diffusion width plus 0.65 um.

The NMOS row is placed first. Each PMOS then takes the first place to the right of the one before it where none of its stubs comes within the metal 2 spacing of another stub, so a track can be entered from both rows at once. A track on vdd or vss is tied to its ring by one more stub at the right end. Metal 4 is kept for ``Line`` objects, lines that run from the tile's bottom edge to its top at a given x and meet the track of their net through a via3, or pass over without it.

The tile's edges run along the middle of its rings' outer sides, and each ring's cuts stop a cut space short of its corners, so two tiles placed side by side, or mirrored above each other, share a ring side with the same cuts. Tiles meant to abut share a ``Frame``, the inside heights of both rings and the track count, and may be widened to a common width. Tracks named in ``full`` run the tile's whole width and meet the same track of the next tile, while ``left`` and ``right`` take a track to one edge. The strip rejects a net without a track, a track that joins nothing, a native device and two lines closer than 0.7 um.

Integrate-and-fire neuron
-------------------------

``sadel.neuron`` sizes the 13-transistor, three-capacitor neuron of the reference paper (Integrate & Fire Neuron and Differential Pair Integrator Synapse Interconnection, section 2.1), writes its schematic from the library's cells, lays it out from the same cells and measures its testbenches.

Sizing
~~~~~~

``python -m sadel.neuron.sizing`` prints the chosen design and its timing table. ``sizing.choose()`` takes the rules below and keeps the other values of the design as given.

.. list-table::
   :header-rows: 1

   * - Value
     - Rule
     - Chosen
   * - Cfb, Cmem
     - one 0.1 pF unit of feedback, and Cfb / (Cfb + Cmem) = 0.1 as in the paper (section 3.1)
     - 1 and 9 units
   * - Cr
     - the most units whose refractory period at the nominal Irfr stays within a tenth of the shortest t_low (8 nA)
     - 2 units
   * - Ir
     - the smallest step of 50 nA that keeps t_high under 2.5 % of the shortest t_low
     - 100 nA
   * - MP2, MP3
     - the smallest pair whose input-referred 3 sigma offset (pair and MN1, MN2 mirror, the kit's Pelgrom terms) is at most 60 % of the 40 mV row
     - 2/2 x 2 a side, 21.8 mV at 3 sigma
   * - Ib, Irfr
     - given: the amplifier's tail sets most of the supply current, and Irfr is 50 nA nominal within 2 nA to 50 nA
     - 50 nA, 50 nA

The other devices keep the plan's sizes: MP1, MP4, MN4 and MN7 at 2/4, MN1 and MN2 at 1/4 x 2, the inverters and MN6 at 1/1.

The paper's form restarts the membrane from Vthr - ΔVmem, with ΔVmem = VDD Cfb / (Cfb + Cmem), so t_low = (Cfb + Cmem) ΔVmem / Iinj and t_high = (Cfb + Cmem) ΔVmem / (Ir - Iinj). In the circuit MN6 holds the membrane near ground until vout has fallen below about 0.6 V, and vout's last fall then pulls it below ground through Cfb. The full form, which the circuit follows, takes t_low = C (Vthr - Vreset) / Iinj with Vreset = -0.6 V Cfb / C, adds t_refr = (Cr + Cfb Cmem / (Cfb + Cmem)) (VDD - 0.6 V) / Irfr, and counts in C the pair's gate (23.8 fF by Cox W L), MN6's drain (0.43 fF with the kit's junction terms) and 5 fF of wiring on vmem.

.. list-table::
   :header-rows: 1

   * - Iinj (nA)
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - paper's form (kHz)
     - 5.94
     - 8.82
     - 11.6
     - 14.4
     - 17.1
     - 19.7
     - 22.3
   * - full form (kHz)
     - 1.50
     - 2.22
     - 2.92
     - 3.60
     - 4.26
     - 4.90
     - 5.52
   * - rate bench, tt (kHz)
     - 1.509
     - 2.232
     - 2.934
     - 3.618
     - 4.283
     - 4.931
     - 5.561

In the full form t_high is 3.37 us to 3.59 us and t_refr 15.7 us at 50 nA, and the rate deviates from its fitted line by 3.08 % (2.49 % in the paper's form). The bench row comes from ``signoff sim signoff/lif_neuron.toml rate --schematic`` at commit 1ea0628. ``tests/test_neuron_benches.py`` holds the full form's period, t_high and rate to an ngspice run at 5 nA within 15 %, and every step of the rate bench likewise. The paper's form is four times too fast because it leaves out the restart from ground.

Schematic
~~~~~~~~~

``sadel.neuron.schematic`` writes ``cells/lif_neuron.spice`` (``make layout`` renews it). The subcircuit places the library cells that the layout will use: the ABBA pair ``pfet_g5v0d10v5_pair_abba_w2_l2_f2`` for MP2 and MP3, the 1:1 mirror ``nfet_g5v0d10v5_mirror_w1_l4_f2_r1`` for MN1 and MN2, the array ``mim_array_cmem9_cfb1_cr2_w6p92_l6p92`` for the capacitors and one transistor cell for each other device. The file carries the definitions of those cells, so it stands alone. Every device is a kit device, dummies included.

.. list-table::
   :header-rows: 1

   * - Pin
     - Function
   * - vmem
     - membrane, takes Iinj
   * - vout
     - spike, VSS to VDD
   * - vthr
     - threshold, 1.2 V nominal
   * - vpb, vpw, vrfr
     - gates of the amplifier and first-inverter, pulse-width and refractory mirrors
   * - vdd, vss
     - 3.3 V and ground

Inner nets keep the names tail, n1, aout (the amplifier's output), p4, a (the first inverter's output), n5 and n6.

Benches and measurements
~~~~~~~~~~~~~~~~~~~~~~~~

The decks in ``benches/lif_neuron/`` bias the block as its tile will. A diode of the mirror output's type at 2/4 takes an ideal reference current for each of vpb (50 nA, PMOS, on the neuron's VDD), vpw (100 nA) and vrfr (50 nA unless stepped). Iinj steps in at 1 us. The neuron's own supply current is read through a 0 V source in its vdd pin. Every run uses ``reltol = 1e-4`` and a largest step of 0.5 us. With ngspice's default tolerances and a 1 us step, vout fell in one step after the spike and the membrane was never reset, which gave intervals of about 112 us in place of 276 us. ``tests/test_neuron_benches.py`` holds the 0.5 us step to a 0.1 us run within 0.1 %.

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figures
   * - supply
     - Iinj = 5 nA, 2 ms
     - ``ivdd_na``, mean current into vdd from the second spike to the fifth
   * - rate
     - Iinj = 2 nA to 8 nA in 1 nA steps, 3.6 ms each
     - ``rate_<n>n_khz``, ``deviation_pct``, ``vmem_min_v``
   * - threshold
     - Iinj = 5 nA, to the first spike
     - ``offset_mv``, v(vmem) minus Vthr where aout first rises through 0.5 V
   * - ripple
     - Iinj = 5 nA, 1.6 ms with a 50 mV peak-to-peak 1 MHz square wave on vdd (1 ns edges), then without it
     - ``isi_us``, ``isi_ripple_us``, ``isi_shift_pct``
   * - refractory
     - Iinj = 5 nA, Irfr = 2, 5, 10, 20 and 50 nA, 2 ms each
     - ``refractory_<n>n_us``, ``fall_<n>n_mv_per_us``, ``refractory_long_us``, ``refractory_short_us``, ``range_ratio``
   * - pulse
     - Iinj = 5 nA, Ir = 50, 100 and 200 nA, 0.7 ms each
     - ``t_high_<n>n_us``, ``width_<n>n_us``, ``t_high_full_us``, ``t_high_ratio``
   * - rest
     - Iinj = 0, 2 ms
     - ``spikes``, the spikes between 0.5 ms and 2 ms

The rate, ripple, refractory, pulse and rest decks write their waveforms with ``wrdata``, and ``python -m sadel.neuron.measure`` computes their figures as the benches' post step. A spike is a rise of vout through half of VDD, counted again only after vout has fallen below a quarter of VDD. The rate in a window counts the whole intervals between its first and last spike over their span, so it is not quantised by the window's length, and a window with fewer than two spikes gives 0. The rate window is 0.2 ms to 3.6 ms, and the interval of the ripple bench is the inverse of the same rate over 0.2 ms to 1.6 ms. ``deviation_pct`` is the largest ``|f - fit| / fit`` over the seven steps, fit being the least-squares line with free intercept, and a step with a rate of 0 makes it 100 %. A refractory period runs from the spike end, where vmem falls back through Vthr, to the membrane leaving reset, where it rises 5 mV above its lowest point before the next spike. Each step's figure is the mean over its spikes between 0.1 ms and 2 ms, and a step without one makes ``range_ratio`` 0. ``fall_<n>n_mv_per_us`` is vout's mean slope from two thirds to one third of VDD over the same spikes. At 2 nA it is Irfr / (Cr + Cfb), 6.70 mV/us on the schematic at tt against 6.67 mV/us, which ``tests/test_neuron_benches.py`` holds within 15 %. At 50 nA the schematic reads 196 mV/us against 167 mV/us by the same expression, while MN4 carries 49.9 nA (an ngspice run of the schematic at tt with a 0 V source under MN4, not kept): vout then falls while MN7 still discharges the membrane from Vthr, and the load that this leaves on vout has not been worked out by hand. In the pulse bench, t_high runs from the membrane's highest point after the spike's edge to its fall through Vthr, and the width is the time that vout stays above half of VDD, each the mean over the spikes between 0.2 ms and 0.7 ms. ``t_high_ratio`` divides t_high at the sizing module's Ir by the full form at the mean supply of that run, and a step without a whole spike stops the measurement. A missing or garbled waveform file stops the measurement with exit status 1 and no figures, so the row fails. ``tests/test_neuron_measure.py`` holds each measure to hand values, at both sides of each limit and in both orders.

At 50 nA the measured refractory period is longer than t_refr, because Cfb then couples more current out of the membrane than Iinj brings in, and the membrane goes on falling until vout reaches ground. ``sizing.refractory_as_measured`` adds that tail and the 5 mV rise. At 2 nA the bench reads 16 % under the formula because MN4 at a high drain voltage carries more than its diode, so the range is 16.4 at tt against 25 by the formula. The test holds all five steps within 20 % of ``refractory_as_measured``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst, extracted
     - Worst, schematic
   * - supply_current
     - at most 1000 nA
     - 56.70 nA (ff_hot)
     - 56.10 nA (ff_hot)
   * - rate_linearity
     - at most 10 %
     - 3.62 % (ff_hot)
     - 3.20 % (ff_hot)
   * - threshold_offset
     - at most 40 mV
     - 26.99 mV (tt, 30 samples)
     - 25.45 mV (tt, 30 samples)
   * - ripple_isi_shift
     - at most 5 %
     - 0.055 % (ss_hot)
     - 0.027 % (ss_cold)
   * - refractory_range
     - at least 10
     - 15.02 (ss_cold)
     - 15.39 (ss_cold)
   * - area
     - at most 4000 um2
     - 2488.6 um2
     -
   * - rate_5na (own)
     - 2.8 kHz to 4.2 kHz
     - 3.982 kHz (ff_hot), 3.024 kHz (ss_cold)
     - 4.190 kHz (ff_hot), 3.144 kHz (ss_cold)
   * - silent_at_rest (own)
     - no spike
     - 0
     - 0
   * - refractory_50na (own)
     - 17 us to 30 us
     - 20.62 us (ff_cold)
     - 17.50 us (ff_cold)
   * - refractory_2na (own)
     - 280 us to 480 us
     - 316.4 us (ff_cold)
     - 278.5 us (ff_cold), outside
   * - t_high_sizing (own)
     - 0.75 to 1.25
     - 1.188 (ss_cold)
     - 1.145 (ss_hot)

The extracted figures are from ``signoff run signoff/lif_neuron.toml`` (signoff 1.6c) at commit fa78f72 on Magic's netlist with capacitance, at the five corners (the locked rows read the same as at commit 1ea0628), and the schematic's from ``signoff sim signoff/lif_neuron.toml supply rate threshold ripple refractory --schematic`` at commit 1ea0628 (the own rows' from ``signoff sim signoff/lif_neuron.toml rate refractory pulse rest --schematic`` at commit fa78f72), which repeats the figures that the sign-off gave while the configuration had no layout yet. The threshold offset is the mean plus 3 sigma of 30 samples. Of the stretch rows, supply_current_goal (100 nA) and ripple_isi_shift_goal (1 %) are met, rate_linearity_goal (2 %) is missed at 3.12 % to 3.62 % after extraction (2.78 % to 3.20 % on the schematic), and area_goal (2000 um2) is missed at 2488.6 um2. The deviation comes from the dead time of t_high and t_refr, about 20 us against a t_low of 160 us at 8 nA. The full form gives 2.35 % with one unit of Cr and 1.53 % with none, so the goal needs a shorter refractory period at the nominal Irfr than two units of Cr allow. The threshold offset's 30 samples give a sigma of 7.28 mV against 7.27 mV by the kit's Pelgrom terms (the schematic run above), with a mean of 3.6 mV. The membrane's lowest point is -0.054 V (ff_hot) to -0.080 V (ss_cold) after extraction (``vmem_min_v``). The supply current is the amplifier's 50 nA tail plus about 4 nA of charge on Cr and Cfb at each spike.

After extraction the rate at 5 nA is 3.462 kHz at tt against 3.618 kHz on the schematic, because the wiring adds about 4 % to the membrane's capacitance. Magic gives vmem 26.0 fF of wiring to vss, mostly from its metal 2 run under the array's vss plates to the pin, and 2.8 fF to vout, which adds 2.8 % to Cfb. The refractory period at 50 nA grows from 20.1 us to 23.3 us with the capacitance that the wiring and the array's bottom plates add to vout. The own rows are signed off on the extracted netlist only. On the schematic, which lacks that capacitance on vout, the refractory period at 2 nA falls to 278.5 us at ff_cold, under the row's 280 us.

Layout
~~~~~~

``sadel.neuron.layout`` draws ``build/gds/lif_neuron.gds`` (``make layout``). The PMOS island (``sadel.neuron.pmos_island``) holds the ABBA pair along its bottom and MP1, MP4, MP5 and MP6 in one row above it, in one n-well inside an n+ ring on vdd, 17.58 by 8.70 um. The NMOS island (``sadel.neuron.nmos_island``) holds the 1:1 mirror along its bottom and MN7, MN6, MN3, MN4 and MN5 in one row above it, inside a p+ ring on vss, 27.45 by 7.35 um. Both islands use metal 1 and metal 2 only and lie under the MIM array, the NMOS island below a channel and the PMOS island above it.

The islands face each other across the channel with their ports for vmem, n1, aout, a and vout in that order. The PMOS island is placed so that the two vmem ports line up and vmem crosses the channel straight. Each other net takes one metal 2 track, those that step right from the top of the channel down and those that step left from the bottom up, so the routes never cross. The array's vmem and vss ports leave its left edge and its vout port its bottom edge on metal 4, and each is taken down to metal 2 by a via stack 2.5 um outside the array, so that no met3 landing lies near a plate. vmem runs from its stack to the channel at the height of the array's port, and vout from its stack to the NMOS island's lower vout port. The pins are labelled on metal 2 at the block's edge: vmem, vss, vpw, vrfr, vthr, vpb and vdd on the left, vout at the bottom.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - DRC
     - no violation in the kit's KLayout deck and Magic's full rules
   * - LVS
     - 51 devices and 8 ports match (21 transistors with the dummies, 30 capacitor units with the dummies)
   * - extraction
     - 144.5 fF of wiring
   * - area
     - 2488.6 um2 (54.52 by 45.65 um)

The area is the array's and its via stacks', since both islands lie under it. The array alone is 2220 um2, 865 um2 of it without its ring of dummies, so the 2000 um2 goal cannot be met with the dummy ring.

With other capacitor counts a port can lie on another edge, and it then runs round the array and the islands on a metal 3 ring of its own, 1.5 um further out for each such net, to where it comes down. Cmem of 1 to 20 units and Cr of 1 to 6 build clean in DRC and LVS (``signoff run signoff/lif_neuron.toml --only drc,lvs`` on each count built into a folder of its own, at commit eb763af, a one-off sweep of which ``tests/test_neuron_layout.py`` keeps six counts for LVS), and ``layout(design)`` raises ``GeneratorError`` for a count whose routes would touch another net rather than draw a short.

Planted faults
~~~~~~~~~~~~~~

``signoff run signoff/lif_neuron.toml`` applies each patch of ``tests/faults/`` to a copy of the project, rebuilds it with ``make layout`` and requires the named item to fail.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
     - With the fault
     - Without it
   * - mirror_mis_sized
     - MN7 at 0.5/8 in place of 2/4, so Ir is about 12.5 nA
     - spec:rate_linearity
     - 12.2 % to 20.4 % (ss_cold worst)
     - 3.12 % to 3.62 %
   * - guard_ring_missing
     - the NMOS island's p+ ring drawn without its tap diffusion and implant
     - ``make check``, which must print "guard ring"
     - 11 NMOS gates without a closed p+ guard ring
     - both rings ok

Guard-ring check
----------------

``python -m sadel.checks.guard_ring GDS CELL`` (``make check`` on every block with transistors) reads a layout with the KLayout Python module, because extraction and LVS cannot see a missing ring. Every gate, a poly polygon over diffusion, must lie in the hole of a closed ring of tap of its type: p+ outside an n-well for a gate under nsdm, n+ inside an n-well for one under psdm. A ring with a gap of one grid step has no hole, so its gates count as unringed. For each ring the check requires:

- every point of the ring within 1 um of a licon and of an mcon on it, each cut covered by li and each mcon by metal 1,
- metal 1 over the contacts that closes around the ring's gates,
- the ring's net, traced through the contacts and metals with a via3 on capm joined to metal 4 only, carrying the label of its supply (vss for p+, vdd for n+) and no other.

A gate under neither nsdm nor psdm is a miss, since its ring's type is unknown. It prints one line per ring (``ok`` or ``miss`` with the reasons, each kind of miss in words of its own) and one for each gate without a ring of its type, then a verdict. ``tests/test_guard_ring_check.py`` holds the contact reach one grid step either side (a stretch of 1.005 um misses, 0.995 um passes) and each other requirement with a case that breaks it alone. It exits 1 on any miss and 2 for a missing or unreadable file, an unknown cell or a cell without transistors. On the neuron it finds a p+ ring on vss around 11 NMOS gates and an n+ ring on vdd around 10 PMOS gates, dummies included.

Cell-name check
---------------

``python -m sadel.checks.cell_names --spice NETLISTS --gds LIBRARIES`` reads netlists and GDS libraries together and prints each cell name with more than one distinct definition among them: a subcircuit's ports and lines, compared without regard to the name's case, or a GDS cell's shapes, labels and placements to 0.1 nm. Blocks that a design places side by side share one netlist and one library, where a second definition would replace the first without an error. ``tests/test_cell_names.py`` runs it over every netlist and GDS library that ``python -m sadel layout`` writes.

CAM tag array
-------------

``sadel.cam`` holds the 4-word by 8-bit CAM tag block that gates a DPI synapse. ``sadel.cam.circuit`` types out its schematic, ``cells/cam_tag.spice`` (``make layout`` renews it), from the subcircuits below. Every device is a 5 V kit device at 3.3 V. ``sadel.cam.layout`` draws the block from strips (see Strips) into ``build/gds/cam_tag.gds``, and its figures below are on the netlist that Magic extracts from that layout.

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Contents
     - W/L (um)
   * - ``cam_bit`` (x32)
     - a latch storing the bit on qb (pull-downs, pull-ups, two access devices on wl), and two compare stacks from the match line: sl over q and slb over qb
     - 1/0.5, 0.42/0.5, 0.6/0.5, stacks 0.6/0.5
   * - ``cam_column`` (x8)
     - bit-line precharge on pch_n, write driver (a 1 pulls bl low through we and wd, a 0 pulls blb low), read inverter from bl to rd, search-line drivers that hold sl and slb low while se is low
     - precharge 1/0.5, driver 2/0.5, logic 1/0.5 and 2/0.5
   * - ``cam_row`` (x4)
     - match-line precharge on pre_n, sense inverter to mlb, keeper from mlb, match output inverter
     - precharge 1/0.5, keeper 0.42/8
   * - ``cam_gate``
     - any-match as a NAND of the four mlb, a latch that passes it while lat is high and holds it after lat falls, and an AND with evt that drives syn_in
     - 1/0.5 and 2/0.5
   * - ``cam_synapse``
     - input switch (syn_in) under the weight device (vw), a pair from the weight to v1 (gate v1) and to vdd (gate vthr_syn), leak PMOS on vtau, output PMOS from v1 to iout, C1 from v1 to vss
     - NMOS 2/0.5, leak 2/1, output 2/0.5, C1 one cap_mim_m3_1 of 15.66 um square (499.9 fF)

A key bit of 1 drives sl and of 0 drives slb, so a stored bit that differs opens one stack and discharges the word's match line. The bus pins are spelled ``wl0`` to ``wl3``, ``wd0`` to ``wd7``, ``rd0`` to ``rd7``, ``sd0`` to ``sd7`` and ``match0`` to ``match3``, and the synapse's C1 node is the inner net ``v1``.

A search takes one cycle of 20 ns and a write or a read one of 100 ns, and every input ramps over 1 ns. Within a search cycle that starts at 0 ns, the key is on sd from 0 ns, pre_n and se are low until 6 ns, lat is high from 12 ns to 18 ns and the bench samples match0 to match3 at 17 ns. A search with an event raises evt from 20 ns to 60 ns, while the match lines precharge again, and its cycle then lasts 60 ns. A write cycle precharges the bit lines until 30 ns and raises we from 40 ns to 90 ns and the word's wl from 45 ns to 85 ns. A read cycle precharges until 40 ns and raises wl from 45 ns to 85 ns, and rd is read at 80 ns.

``sadel.cam.patterns`` stores the tags 0x0F, 0xF0, 0x33 and 0xCC, which differ pairwise in four or more bits and hold a 0 and a 1 in every column, and writes both benches from them (``python -m sadel.cam.patterns``). The search bench first writes the tags' complements and searches each complement and its eight single-bit misses with the latch shut, looking at the match lines only. It then writes the tags and searches each tag with evt low and the latch open, its first single-bit miss with an event, which the latch must not pass on, and its seven other misses with the latch shut. The all-zero, all-one and all-zero keys follow with events. The four matched events come last, with 500 ns between them in which C1 recovers, so C1 rests through every other check. Seven misses thus carry an event: the first after each tag's match and the three extreme keys. Every cell holds both values in turn, and each of its two compare stacks is the only path to vss in at least one single-bit miss (``sadel.cam.patterns.lone_stacks``, held by ``tests/test_cam_patterns.py``). The run takes 90 cycles from 50 ns and ends at 4440 ns. The memory bench writes and reads back a checkerboard, its inverse, a walking one (word k holds ones in columns k and k + 4) and a walking zero, 32 cycles ending at 3320 ns. In both benches each wd pin is driven through two inverters of the logic size (1/0.5 NMOS, 2/0.5 PMOS), so that the column's write inverter and drivers see a gate's drive and not an ideal source. ``python -m sadel.cam.measure search|memory`` reads the waveforms that the benches write and prints their figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Counted or measured
   * - ``search.errors``
     - words whose match output at 17 ns, compared with vdd/2, disagrees with the expected outcome, plus ``synapse_errors``
   * - ``search.synapse_errors``
     - a matched event whose C1 step from 19.5 ns to 64 ns is under half the hand value (1.44 V, from (20 uA - 2 uA) 40 ns / 499.9 fF) or whose iout peak from 20 ns to 124 ns is under 2 nA, an event on a miss whose step is 5 mV or more, and a matching search without an event whose C1 moves by 5 mV or more from 6 ns to 20 ns
   * - ``search.precharge_ns``
     - the longest time from pre_n falling through vdd/2 to a match line that was below vdd/2 reaching 90 % of vdd
   * - ``search.evaluate_ns``
     - the longest time from se rising through vdd/2 to the match output of a word that misses in one bit falling through vdd/2
   * - ``search.time_ns``
     - ``precharge_ns`` plus ``evaluate_ns``, where a line that does not get there within its cycle counts until the cycle's end
   * - ``search.energy_pj``
     - vdd energy over its 60 ns cycle of the larger of the all-one search after the all-zero one and the all-zero search after the all-one one, each of which misses every word
   * - ``search.cycle_ns``
     - the schedule's search cycle, not a measured delay
   * - ``memory.errors``
     - bits read back wrong at 80 ns of each read
   * - ``memory.read_swing_v``
     - the least difference of bl and blb at 80 ns, over every read and column
   * - ``memory.read_disturb_v``
     - the largest rise of a storage node holding 0 in the word being read (q for a 1, qb for a 0), from 45 ns to 86 ns above its level at 45 ns
   * - ``memory.write_time_ns``
     - wl rising through vdd/2 to the crossing of q and qb, the largest over the cells that a write flips once the first pattern has set them, and the rest of the cycle (54.5 ns) for a cell not written before wl falls back through vdd/2
   * - ``keeper.keeper_ratio``
     - one compare stack's current over the keeper's with its gate low, the match line held at vdd/2 (``benches/cam_tag/keeper.sp``)

The benches bias the synapse with a 2/0.5 NMOS diode at 20 uA for vw, a 2/1 PMOS diode at 2 uA for vtau and 1.0 V on vthr_syn, and hold iout at 1.2 V. The rows marked own are the project's, in ``signoff/cam_tag.toml``, and run at the seven corners without mismatch samples.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Extracted
     - Run
   * - match_pattern
     - 0 errors over 20 samples
     - 0 in every sample
     - E
   * - match_pattern_corners (own)
     - 0 errors
     - 0 at each of the seven corners
     - D
   * - write_read_pattern
     - 0 errors over 20 samples
     - 0 in every sample
     - A
   * - write_read_pattern_corners (own)
     - 0 errors
     - 0 at each of the seven corners
     - C
   * - search_cycle
     - at most 100 ns
     - 20 ns
     - D
   * - search_time (own)
     - at most 11 ns
     - 4.01 ns (ff_cold) to 6.22 ns (ss_hot)
     - D
   * - keeper_ratio (own)
     - at least 10
     - 28.16 (fs_hot) to 35.67 (sf_cold)
     - A
   * - read_swing (own)
     - at least 2.21 V
     - 2.822 V (ss_cold)
     - C
   * - read_disturb (own)
     - at most 0.65 V
     - 0.398 V (ff_hot)
     - C
   * - write_time (own)
     - at most 40 ns
     - 0.632 ns (fs_hot)
     - C
   * - search_energy_goal (stretch)
     - at most 2 pJ
     - 12.82 pJ (ss_cold) to 14.23 pJ (ff_hot), missed
     - D
   * - search_cycle_goal (stretch)
     - at most 20 ns
     - 20 ns, met
     - D

The runs are named as in the datasheet. Run A is ``signoff run signoff/cam_tag.toml`` at commit b5e5726, which ended in SIGNOFF PASS with the earlier 100 ns search schedule. The keeper bench has not changed since, but the memory bench has gained the wd buffers, so run A's samples of write_read_pattern are of the earlier memory bench. Run C is ``signoff sim signoff/cam_tag.toml memory --samples 0 -j 2`` at commit 48d4d42. Run D is ``signoff sim signoff/cam_tag.toml search --samples 0 -j 4`` and run E the same with ``--corner tt`` over the 20 samples, both at commit e77a1b0, before the wd buffers were added to the search bench. Runs C, D and E are bench runs, and the 20 ns schedule is signed off by the full sign-off that ``.ci/run`` makes. The keeper bench is an operating point, which the extracted wiring capacitance does not move, and the schematic gives the same ratios to the digits shown.

In run D the smallest matched step is 1.072 V (ss_cold) against the 0.720 V required, and the smallest iout peak 0.73 uA (ss_cold). The 6.22 ns of search.time_ns at ss_hot are 2.91 ns of precharge and 3.31 ns of evaluation. In run E the smallest step is 1.014 V, the smallest iout peak 2.99 uA and search.time_ns at most 5.11 ns. The all-miss energy is 13.67 pJ at tt in run D against 4.91 pJ on the schematic at tt, because the extracted netlist adds the wiring capacitance that the schematic lacks. ``tests/test_cam_circuit.py`` holds the synapse's step for one 40 ns pulse within 20 % of the hand value, and ``tests/test_cam_benches.py`` holds the precharge and evaluate times on the schematic within 1 % of ngspice's own measures of the same run. The leak device is 2/1 in place of 1/0.5, because with the smaller one a sample of 20 recovered too slowly after a match in the earlier schedule, with seven idle cycles of 100 ns, and read a C1 rise of 6.4 mV on its next miss event.

The sign-off plants search_line_swapped and compare_stack_open, each of which must fail match_pattern, and the datasheet (section Faults) gives what each reads. The synapse pair's vthr_syn side with its drain open is a listed miss, because at the bench's 20 uA the pair runs in strong inversion and that side never conducts. ``tests/test_cam_benches.py`` keeps it as a strict expected failure. ``studies/cam_tag_crossings.sh`` runs the search, memory and keeper benches on the extracted netlist at the crossings, outside CI.

``sadel.cam.layout.layout()`` returns the block as one ``Cell`` of 206.57 by 90.875 um. Its ``Tiles`` draw the strips with shared frames: the bit cell and the row periphery share one, and the search-line strip, the match latch and the synapse another. The bit cell, the bit-line strip and the search-line strip are widened to the widest of the three, 17.525 um, so that each column's seven metal 4 lines (``COLUMN_LINES``, bl at 2 um to slb at 14 um from the column's left edge) run straight from the bit cells down to the pins. ``layout()`` places the tiles, runs each word's mlb down to the latch on metal 4, ties C1's bottom plate to the synapse's p+ ring and its top plate to v1, and labels v1 on its metal 4 line, the match lines ml0 to ml3 on their metal 3 tracks and the bit lines bl0 to bl7 and blb0 to blb7 on their metal 4 lines in the top cell, so that the benches can probe them even in a netlist extracted from a layout that fails LVS. The datasheet (cam_tag: CAM tag array and DPI synapse, section Layout) gives the floorplan, the pins by edge and the tile sizes. The block's abstract is ``lef/cam_tag.lef``, written with the pin directions of ``sadel.cam.layout.DIRECTIONS``, and ``make check`` runs the guard-ring check on the block, which finds seven rings, among them one p+ ring around 114 NMOS gates.

DPI synapse
-----------

``sadel.dpi`` holds the synapse block: ``sizing`` (the sizes, bias currents and hand figures, with ``check``), ``schematic`` (the parts list, each a library cell with its nets, and the netlist written from it), ``layout``, ``benches`` and ``measure``. The layout places exactly the cells of the parts list, so LVS compares like with like. It stacks three guard-ringed bands, the DPI and strobe NMOS with the pair in its own ring, the PMOS in one n-well, and the extender's inverter NMOS, and turns their gates towards two channels of metal 1 tracks crossed by metal 2. C1 and Cx lie over the bands on metal 3 and metal 4 and come down through via stacks in a column between them. C1's lower plate is on vdd, and Cx's metal 3 tab also runs down to the pair's ring, the only metal that joins the extender's NMOS ring to the rest of vss.

Each bench deck holds one synapse with its bias diodes on a supply of their own and runs one transient per case, changing the bias currents and the selected strobe train with ``alterparam`` and ``reset``. Each train is a piecewise-linear source in series with the others, at vdd times its selector parameter, so the deck stays a plain ngspice deck that signoff can sample: a sample keeps its mismatch across the cases. A run of the whole configuration took 5 min 36 s on six cores of this project's machine, with 30.6 min of processor time (``signoff run signoff/dpi_synapse.toml -j 6`` at commit 9225e6b, reltol 1e-4), the drive bench's 35 runs the most of it. The vthr diode's hundred fingers are one kit instance with the kit's multiplier, m and mult together, since a hundred instances made that run 15 min 16 s.


CAM array
---------

``sadel.cam.bitcell`` draws the CAM bit cell for arrays and tiles it into a core of any number of words and bits, ``sadel.cam.periphery`` draws the column periphery at the cell's width, ``sadel.cam.rows`` the row periphery at its height, ``sadel.cam.gate`` the any-match gate as strips, and ``sadel.cam.array`` joins them into an array of any size. ``sadel.cam.circuit`` types out the schematic of each block in its ``BLOCKS`` table with the tag block's column, row and gate subcircuits, and ``cells/cam_array.spice`` is the 16-word by 16-bit instance. The array has no synapse. Its outputs are the match outputs ``match0`` to ``match15`` and the gated strobe ``syn_in``, and its any-match is a tree of NAND gates of at most four inputs with an inverter between levels. The datasheet (cam_array: CAM array) gives the block's pins, timing and figures.

.. code-block:: python

   from sadel.cam import array, bitcell, circuit

   block = array.layout(16, 16)           # 132.575 by 97.93 um with its periphery and ring
   block.write_gds("build/gds/cam_array.gds")
   block.write_lef("build/lef/cam_array.lef", array.DIRECTIONS)
   text = circuit.netlist("cam_array")    # cells/cam_array.spice
   core = bitcell.core(16, 16)            # the cells alone, 66.125 by 72.06 um

The cell is 3.83 by 4.47 um (17.12 um2), against 17.525 by 13.85 um for the tag block's cell. It is three horizontal diffusion strips crossed by four vertical gates of L 0.5 um. The compare strip (ml, slb, c0, qb, vss, q, c1, sl, ml, W 0.6 um) lies on the p+ tap row at the bottom, the storage strip (bl, wl, q, qb, vss, q, qb, wl, blb) above it with the pull-downs widened to 1 um by a jog of the diffusion, and the pull-up strip (W 0.42 um) in the n-well on the n+ tap row at the top. The two middle gates run through all three strips as qb and q. The latch is cross-coupled on li, with one metal 1 jumper from qb to the gate of the q-side pull-down. The word line, the match line and both rails cross the cell on metal 1, and bl, slb, sl and blb run up on metal 2 at 0.295, 0.7, 3.13 and 3.535 um from the cell's left edge.

.. list-table::
   :header-rows: 1

   * - Call
     - Draws
   * - ``bitcell.bit_cell()``
     - one upright cell, its p+ row centred on y = 0 and its n+ row on y = 4.47 um, with the tap rows, wells and implants drawn whole about the rows so that a mirrored neighbour draws the same shapes
   * - ``bitcell.core(words, bits, name=None)``
     - words by bits cells, word 0 upright at the bottom and every odd word mirrored, so that neighbouring words share a tap row, in one p+ ring whose bottom side is word 0's p+ row. Metal 2 straps for vdd and vss lie left of the ring, the word lines leave at the left edge, the match lines at the right edge and the column lines at the bottom, each as a port. A core without a cell raises ``GeneratorError``.

The ring's left and right sides carry no metal, so the match, word and rail lines leave the core on metal 1 across them. The 2 by 2 and 3 by 2 cores are in the primitives sign-off (``cam_core_2x2``, 118.55 um2, and ``cam_core_3x2``, 192.45 um2), and ``signoff run signoff/primitives.toml`` at commit 58c6c3c ended in SIGNOFF PASS. ``signoff run --only drc,lvs`` on a configuration of the scratch folder found the 1 by 1, 4 by 3 and 16 by 16 cores clean in DRC (KLayout and Magic) and LVS at commit c4c03c5. The 16 by 16 core is 66.125 by 72.06 um (4765 um2), of which the cells take 4383 um2.

``signoff extract`` of the 16 by 16 core at commit c4c03c5 gives the total capacitance of each line, wiring and coupling without the periphery, which the search time and energy are reckoned from. The column lines are those of column 7, and column 0's bl, at the array's edge, has 15.28 fF.

.. list-table::
   :header-rows: 1

   * - Net
     - fF
   * - ml (one word)
     - 12.36
   * - wl (one word)
     - 18.47
   * - bl, blb (one column)
     - 18.67, 18.69
   * - sl, slb (one column)
     - 18.84, 18.73
   * - q, qb (one cell)
     - 1.02, 1.25

The CI budget for two cores, with the times measured on the project's development machines, each run pinned to two cores. The project's CI runs on another machine, where the whole of ``.ci/run`` at commit c4037df took 1024 s.

.. list-table::
   :header-rows: 1

   * - Part of CI, two cores
     - Measured
   * - the first release and the DPI synapse, as landed
     - 56 min in ``.ci/run`` on a clean clone of commit 58c6c3c: tests 219 s, sign-off 3143 s (cam_tag's specification 1369 s and its two faults 1317 s, dpi_synapse 295 s, lif_neuron 146 s), check 3 s. 59 min on commit 0885648, with the array's layout, tests and LEF added: tests 265 s, sign-off 3272 s (cam_tag's faults 1429 s), check 5 s
   * - the synapse at reltol 1e-4 with its power-up bench, and the cell-name check
     - 124 min in ``.ci/run`` on a clean clone of commit ce1e00a, on a later machine of the same kind: tests 317 s, sign-off 7107 s (cam_tag's specification 2796 s and its two faults 3238 s, dpi_synapse 770 s and its two faults 122 s, lif_neuron 81 s and 76 s), check 4 s. cam_tag's benches are unchanged since commit 58c6c3c and took 2.1 to 2.5 times as long there, and lif_neuron's about the same
   * - one extracted search run of the 16 by 16 array at tt, one thread
     - 13.9 min with KLU on one core, for the bench of commit 92254b8 (3100 ns), while six runs with the default solver shared the machine. Those six had not finished within signoff's 30 minutes
   * - ``signoff run studies/cam_array.toml -j 6``, commit 3f3a5fb
     - 11 min on six cores for the specification: each search run 11.1 to 11.2 min (2380 ns), each memory run 8.9 to 9.8 min (2630 ns), each keeper run 0.4 min, about 63 min of one core in all; the fault's three search runs about 33 min more
   * - the array on two cores
     - about 48 min, so CI would take over 100 min on this machine, and the array's sign-off stays out of CI (``signoff/pending``)

CAM array benches
~~~~~~~~~~~~~~~~~

``sadel.cam.patterns`` keeps one ``Block`` for each CAM block, with its size (from ``sadel.cam.circuit.BLOCKS``), its stored tags and the timing of its cycles, and writes the benches of both blocks (``python -m sadel.cam.patterns``, or ``python -m sadel.cam.patterns cam_array`` for the array alone). For ``cam_array`` it writes the search, memory and keeper benches into ``benches/cam_array/``. The tag block's keeper bench is kept by hand, and ``tests/test_cam_array_patterns.py`` holds the generated keeper bench to the same text. ``python -m sadel.cam.measure search|memory --block cam_array`` reads the array's waveforms.

The array searches on the tag block's 20 ns cycle, with the same pre_n, se, lat and sampling times, but evt is high from 20 ns to 30 ns only, since no synapse waits on the strobe. A write or a read takes 20 ns. A write precharges the bit lines until 5 ns and raises we from 6 ns to 18 ns and the word's wl from 7 ns to 17 ns. A read precharges until 6 ns, raises wl from 7 ns to 17 ns and samples rd at 16 ns. The 10 ns word-line pulse is many times the write time, which is 0.29 ns on the schematic at tt, and a read's bit line falls by the read inverter's 2.21 V in about a nanosecond.

The search bench first writes zeros into every word through the bit lines. It searches the all-zero key, which every word matches, and then the sixteen keys with a single 1, each of which opens the sl-side stack of its column in every word at once. It then writes ones into every word through the bit lines and searches the all-one key and the sixteen keys with a single 0, which open the slb-side stacks. Every compare stack of every cell is thus the only path to vss in at least one searched miss. The bench then writes sixteen tags, the rows of a 16 by 16 Sylvester-Hadamard matrix other than the all-zero one and the complement of the second row, which differ pairwise in eight or more bits and hold both values in every column. Each tag is searched with the latch open. The tags of words 0, 5, 10 and 15, one in each group of four words that a first-level gate of the tree collects, are then searched again with an event, each followed by its miss in bit 0 with an event, which the latch must not pass on. The all-zero, all-one and all-zero keys close the run with events, each missing every word. The latch is open in every search, and the run takes 109 cycles from 50 ns and ends at 2380 ns. The bench sets no initial condition on the cells' nodes, because under a planted layout fault only the nets labelled in the top cell keep their names, and the fault run of ``signoff run studies/cam_array.toml`` at commit 3351141, whose search bench preset the zeros with ``.ic``, voided every run on an unknown node.

The memory bench writes and reads back a checkerboard (0x5555 in the even words), its inverse, a walking one (word k holds a one in column k) and a walking zero, 128 cycles ending at 2630 ns. Every cell holds both values, and differs at least once from each cell that shares a side with it in its word or its column, which ``tests/test_cam_array_patterns.py`` checks from the pattern list. The keeper bench is the tag block's, on two copies of the array.

The array's figures are those of the tag block, taken at the array's times, with the synapse's replaced as below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Counted or measured
   * - ``search.errors``
     - words whose match output at 17 ns, compared with vdd/2, disagrees with the expected outcome, plus ``strobe_errors``
   * - ``search.strobe_errors``
     - searches in which syn_in reaches vdd/2 from 6 ns to 20 ns, while evt is low, and evented searches in which syn_in from 23 ns to 30 ns is not above vdd/2 after a latched match or reaches vdd/2 after a miss
   * - ``search.energy_fj_per_bit``
     - ``energy_pj``, the vdd energy of the costlier all-miss search over its 30 ns cycle, divided by the 256 stored bits

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Schematic at tt, commit 0e3032d
   * - ``search.errors``
     - 0
     - 0
   * - ``search.cycle_ns``
     - at most 50
     - 20
   * - ``search.time_ns``
     - at most 20
     - 1.99 (0.95 precharge, 1.04 evaluate)
   * - ``search.energy_fj_per_bit``
     - at most 200
     - 70.3 (18.0 pJ)
   * - ``memory.errors``
     - 0
     - 0
   * - ``memory.read_swing_v``
     - none
     - 3.47
   * - ``memory.read_disturb_v``
     - none
     - 0.200
   * - ``memory.write_time_ns``
     - none
     - 0.293
   * - ``keeper.keeper_ratio``
     - at least 10
     - 32.69

On the schematic the bit line that stays high floats above VDD, because the rising pch_n and wl couple into a line that carries no wiring capacitance, so the read swing there exceeds VDD. The tag block's all-miss energy at tt grows from 4.91 pJ on the schematic to 13.67 pJ on the extracted netlist. The same factor would bring the array to about 197 fJ per bit, so the energy row must be judged on the extracted netlist. At ss_hot the schematic's search bench reads no error, a search time of 2.37 ns and 66.9 fJ per bit. In a copy of the schematic with the sl-side stack of cell 5_9 and the slb-side stack of cell 12_3 left open, it reads 2 errors at tt, word 5 matching key 0x0200 and word 12 matching key 0xFFF7, and an evaluate time of 13.5 ns, the rest of the cycle. These schematic runs are of the benches at commit 0e3032d, with 40 ns write and read cycles and a strobe on every tag's match, in which the search and memory benches each took 10 to 12 minutes of one core at tt and the keeper bench about a minute.
