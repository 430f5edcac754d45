SADEL library manual
====================

SADEL draws SKY130 layout in Python with gdstk. Every generator takes sizes in micrometres and returns a ``Cell`` that holds its shapes, its labelled ports and its own SPICE subcircuit, with one device line for each drawn finger or capacitor unit and never a multiplier. Sizes are on the 5 nm grid. A size that the kit cannot model or draw raises ``sadel.GeneratorError``, whose message names the parameter and its allowed range. The same inputs give byte-identical GDS and SPICE.

The figures below come from ``signoff run signoff/primitives.toml`` (signoff 1.6c) on the extracted netlists, unless a row names another run. Areas are bounding boxes of all drawn layers, guard ring included, as that run printed them (``CELL.area_um2``).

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

``Cell.place(other, dx, dy, nets, ports, flip)`` copies another cell's shapes and devices, renaming nets and, with ``flip``, mirroring it about the x axis first.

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

``sadel.row.common_centroid(counts)`` orders the fingers as a palindrome, so that every side's gates share one centroid. Inside the row the fingers go in pairs that share a drain column. At most one side can have an odd number of pairs, and it takes the middle. Otherwise one side can take both ends as single fingers. Any other count is refused, which in practice means that every side but one needs an even finger count.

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

The offset is the gate difference for equal drain currents at 25 nA a side (``benches/primitives/pair.sp``, drains at 0.6 V and the first gate at 1.2 V). The kit gives a threshold mismatch of 12 mV um times the square root of 2 over the area of one side, 6.0 mV for the 8 um2 a side, so 3 sigma is 18 mV and the stretch row has little margin. Thirty fixed-seed samples spread widely around that value. The same seeds gave 10.75 mV on the schematic. The extracted netlist lists the devices in another order (dummy, A, dummy, B, B, A against the schematic's dummy, A, B, B, A, dummy), so the same draws land on other devices. Three hundred samples on the schematic gave a sigma of 6.14 mV and a 3 sigma of 17.90 mV (``signoff sim signoff/primitives.toml pair --schematic --samples 300``, held within 15 % of the hand value by ``tests/test_benches.py``). Without mismatch the offset is -0.02 mV on the schematic at tt.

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
     - the shape with the fewest empty slots, at most twice as wide as high

Units are placed in pairs that mirror each other through the array's centre, the smallest group first and nearest the centre, so a group of an even count has its centroid on the centre. A group of an odd count also takes one slot alone: the centre slot where both sides of the array are odd, else the mate that an earlier odd group left, else one slot of the nearest pair. Its centroid then lies off the centre by that slot's distance over its count.

Every active unit's top plate is strapped on one met4 row of via3 through its centre. Neighbours whose top plates share a net are bridged across the gap, and the other joins and each net's way to the array's edge are routed on met4 along the gaps and across dummies. A step along a unit's centre line over a bottom plate of another net costs the router three times one along a gap, because Magic's extraction couples met4 to met3 there even through capm. A bottom plate reaches met4 through two via3 beside a corner of its capm, so a net that is the top plate of one group and the bottom plate of another is joined inside the array. Same-net plates merge across each gap on two 1 um strips set in from its ends, so that met4 crossing the middle of a gap sees no bottom plate. The array uses met3 and met4 only and can lie over transistors wired on met1 and met2. A net that cannot be joined without crossing another raises ``GeneratorError``.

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

``benches/primitives/mim.sp`` drives vmem at 1 MHz with vout and vss at 0 V, and takes Cfb from the current into vout and the total from vmem's own current. The figures below are from ``signoff run signoff/primitives.toml`` on the extracted netlist, against the stretch row mim_ratio_error of at most 0.5 %.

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
