Primitive library
=================

The primitives are the transistor-level building blocks of the integrating sampler and the mask ROM. Each is a Python function of its parameters that returns a laygo2 design on the SKY130 1.8 V devices sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8, or on the MIM capacitor sky130_fd_pr__cap_mim_m3_1. Every transistor cell carries its own guard rings, so it passes DRC, LVS and extraction on its own and can be signed off alone. The MIM capacitor cell holds no transistor and has no ring.

Technology
----------

The technology in ``habitgrid/tech`` holds the SKY130 GDS layer map with drawing, pin and label purposes (``layers.py``), the design rules and drawing constants in nanometres (``rules.py``), the laygo2 grids (``grids.py``) and the MOS templates (``mos.py``).

.. list-table::
   :header-rows: 1

   * - Grid
     - Pitch
     - Use
   * - placement
     - 0.43 um in x, the contacted poly pitch at the minimum length; 5 nm in y
     - left edge of every diffusion island
   * - routing, met1 vertical and met2 horizontal
     - 0.46 um met1, 0.50 um met2
     - met2 buses of the band, one track per net
   * - routing, li1 vertical and met1 horizontal
     - 0.34 um li1, 0.46 um met1
     - defined for the blocks; the primitives use none

The met1 risers and the li1 strips of a primitive stand on its contact columns, whose pitch follows the device length, so they are not on a routing grid.

Every coordinate is a whole number of 5 nm steps. A finger width lies between 0.42 um and 100 um, and a length between 0.15 um and 20 um, where the kit's model bins end.

The MOS template is a laygo2 ``UserDefinedTemplate`` with one instance per diffusion island. An island has a number of fingers, each with its gate net and the side (top or bottom) of the poly bar that joins it, and one source or drain column more than fingers. A column carries contacts, an li1 strip, mcon contacts and a met1 stub. A poly bar carries contacts in an npc opening and an li1 strip, and the gate is reached through an mcon and a met1 pad beyond the end of the island, on the right for the top bar and on the left for the bottom bar.

Cell assembly
-------------

A cell is built from one or two rows of islands. The islands of a row are placed left to right on the placement grid, 1.2 um apart, with dummies at each end. Above the lower row lies a band of horizontal met2 buses, one per net, at the met2 track pitch. Every met1 stub or gate pad rises to the bus of its net and lands on it with a via1. A second row, where a cell has one, is mirrored and placed above the band, and it is shifted along the placement grid until its met1 risers clear those of the lower row. Risers of one net from both rows may meet only where they stand in the same column.

Dummy fingers have the length and finger width of their row, and their gates sit on the body rail. Where both end columns of a row are sources, the dummies share the diffusion of the row at the finger pitch, so every active finger sees the same diffusion on both sides. In a mirror row the end columns are sources on the body rail and the dummies take their gates from a bar of their own under the row. In a MOS row with an even finger count, and in a pair row that ends on the common source, the innermost dummy shares the source column, its gate bar is joined on li1 to the body columns beside it, and it is an off device from the source to the body. Each dummy bar takes the side of the row that no gate strip crosses on its way to its pad, and a dummy bar on the same side as its neighbour's gate bar needs a length of 0.36 um or more, for the npc spacing. The other rows keep their dummies on islands of their own, with the gate bar, contact columns and stubs joined on li1 and met1 to the body net.

.. list-table::
   :header-rows: 1

   * - Row
     - Dummies
     - Reason
   * - mirror row
     - on the row's diffusion
     - both end columns are sources on the body rail
   * - MOS row, even finger count
     - on the row's diffusion, the innermost on the source
     - both end columns are sources
   * - MOS row, odd finger count
     - islands of their own
     - one end column is the drain
   * - pair row ending on the common source (two fingers a half per row or a multiple of it)
     - on the row's diffusion where the length allows, the innermost on the source
     - both end columns are the common source
   * - pair row ending on drains (odd fingers, or one finger a half per row)
     - islands of their own
     - the end columns are DP and DN
   * - cascode row, switch array
     - islands of their own
     - the end columns carry the output, the cascode sources or the switch terminals

The schematic lists the dummies as device groups with their gates on the body rail: those on the source as devices from the source to the body, the others with all four terminals on the body rail, which LVS drops as shorted devices. The dummies of ``input_pair`` leak 2 pA from the tail node to VSS at tt and 16 pA at ff and 85 C (an ngspice operating point of four 2 um by 3.5 um fingers at 0.45 V), under 0.1 % of the 20 nA tail.

In the MOS rows, pairs and switch arrays the met1 stubs of the body columns run straight to the body ring, away from the band, so no body bus lies beside a signal bus. The mirrors keep a body bus in the band, because their sources carry the mirrored current.

The guard rings enclose the whole content of the cell at 0.6 um. An nfet cell has one p-tap ring tied to VSS. A pfet cell has an n-tap ring tied to VDD inside an n-well that covers the devices, and a p-tap ring tied to VSS outside the well. Each ring is 0.41 um wide, closed on the tap layer, and strapped on li1 and met1 with contacts all round. The body bus of a mirror lands on the ring with a via1.

Pins
----

Every signal port leaves on its met2 bus to the left of the cell, where the pin shape and label are drawn, except in the logic cells, whose pins are described under Logic cells. The buses are 0.5 um apart, too close for two met3 landings side by side, so the pins of neighbouring tracks alternate between two columns 0.8 um apart. The supply pins are the bottom sides of the rings on met1. ``habitgrid.checks.pins`` lands on every met1 and met2 pin a via2 and a 0.5 um met3 pad, with a via1 and a met2 pad under them on a met1 pin. A pin on met3 or met4, where a block wires without a via, is a landing as it stands, and it fails when it is narrower than the 0.3 um wire width of its layer. The check fails on a met2, met3 or met4 spacing error, a cut not enclosed by the distances of ``habitgrid.tech.rules``, two pads of different nets that touch, a label without a pin shape, or a cell without pins. ``tests/test_pins.py`` runs it on every cell of ``sizes/primitives.toml`` and on cases of pins 0.795 um apart, stacked pins, a narrow bus, met3 and met4 pins 0.295 um wide, and a met3 pin 0.299 um from the met3 pad of a met2 pin, which must fail.

MIM capacitor
-------------

``habitgrid.primitives.mim.mim_capacitor`` draws the kit's sky130_fd_pr__cap_mim_m3_1 as one capm rectangle of the given width and length on a met3 bottom plate, which encloses it by 0.14 um. A via3 array fills the capm 0.14 um inside its edges and joins it to a met4 top plate, which stays on the capm and encloses the cuts by 0.065 um or more. The bottom plate leaves on a 0.5 um met3 tab to the left at mid-height, and the top plate on a 0.5 um met4 tab upwards at mid-width, each reaching 0.6 um beyond the met3 plate with the pin shape and label at its end. A block therefore reaches the bottom plate on met3 and the top plate on met4 at the edge of the cell, without running over the other plate. The schematic line names the top plate first, as Magic extracts the device, for example ``XC1 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=24.345 L=24.345 m=1 mult=1``.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - ``TOP``
     - met4
     - top plate, the capm layer, first terminal of the device
   * - ``BOTTOM``
     - met3
     - bottom plate

The rules are the named constants of ``habitgrid/tech/rules.py``.

.. list-table::
   :header-rows: 1

   * - Rule
     - Value
     - Source
   * - capm width, capm.1
     - 1.0 um, also the least plate side
     - kit periphery rules, KLayout deck ``sky130A_mr.drc``, Magic deck
   * - capm spacing, capm.2a
     - 0.84 um
     - kit periphery rules, both decks
   * - met3 enclosure of capm, capm.3
     - 0.14 um
     - kit periphery rules, both decks
   * - capm enclosure of via3, capm.4
     - 0.14 um
     - kit periphery rules, KLayout deck, Magic deck as 0.08 um around the via3 grown by 0.06 um
   * - capm aspect ratio, capm.6
     - 20 at most
     - kit periphery rules, which neither deck checks
   * - via3 size and spacing, via3.1 and via3.2
     - 0.2 um and 0.2 um
     - kit periphery rules, KLayout deck
   * - met4 enclosure of via3, m4.3
     - 0.065 um
     - kit periphery rules, both decks
   * - met3 and met4 width and spacing, m3.1, m3.2, m4.1, m4.2
     - 0.3 um each
     - kit periphery rules, both decks
   * - largest plate side
     - 30 um
     - the kit's MIM generator in Magic (``sky130A.tcl``, wmax and lmax); no deck checks a largest side

A block keeps other met3 1.2 um from the bottom plate (capm.2b in the KLayout deck, 1.34 um from the capm in Magic's), and that is not a rule of the cell.

``habitgrid.sizing.capacitor`` reads the area capacitance ``sw_cap_mim_ca`` and the edge shift ``sw_cap_mim_dw`` at run time from the parameter file that the sections tt, ll and hh of the kit's ``sky130.lib.spice`` include, for nominal, low and high capacitance. It evaluates the kit's own subcircuit, C = ca (W + dw) (L + dw), with ca of 2.0 fF/um2 and dw of 0.15 um at tt, 1.78 fF/um2 and 0.055 um at the low corner, and 2.23 fF/um2 and 0.245 um at the high corner. A capacitance becomes the square whose side, on the 5 nm grid, is nearest to sqrt(C / ca) minus dw at tt. A missing or unreadable model file, a missing parameter or subcircuit, or a section that leaves the process draw on fails with a message naming the file.

.. list-table::
   :header-rows: 1

   * - Cell
     - Plate (um)
     - Area (um2)
     - Low (fF)
     - tt (fF)
     - High (fF)
   * - ``integration_capacitor``
     - 24.345 by 24.345
     - 636.3
     - 1059.7
     - 1200.0
     - 1348.4
   * - ``small_capacitor``
     - 6.92 by 6.92
     - 60.8
     - 86.6
     - 100.0
     - 114.5
   * - ``capacitor_minimum``
     - 1.0 by 1.0
     - 3.5
     - 2.0
     - 2.6
     - 3.5
   * - ``capacitor_largest``
     - 30.0 by 30.0
     - 953.6
     - 1607.9
     - 1818.0
     - 2039.9
   * - ``capacitor_narrow``
     - 1.5 by 30.0
     - 73.5
     - 83.2
     - 99.5
     - 117.7

The capacitances are printed by ``make sizes`` and kept in ``sizes/primitives.toml``. ``tests/test_mim.py`` compares them at 24.345 um with an ngspice AC run of the kit's model at 1 MHz in the sections tt, ll and hh, within 2 %. The run read 1200.0 fF, 1059.7 fF and 1348.4 fF, the same figures, because ngspice evaluates the same expression of the kit. The areas come from the ``signoff`` run named under Signed-off cells.

The extracted netlist that signoff simulates adds wiring capacitance to the device, as the pex check of the same run gave it in the table below. Magic counts the overlap of the met4 top plate and the met3 bottom plate as wiring, about 84 aF/um2, although the capm between them is on the top plate's net, so the extracted ``integration_capacitor`` is 50.8 fF, or 4 %, larger than its device line. No run here shows whether that part is real.

.. list-table::
   :header-rows: 1

   * - Cell
     - TOP to BOTTOM (fF)
     - BOTTOM to substrate (fF)
     - TOP to substrate (fF)
   * - ``integration_capacitor``
     - 50.75
     - 11.59
     - 3.52
   * - ``small_capacitor``
     - 4.33
     - 1.87
     - 1.03

The guard ring check fails the MIM cells, because it finds no MOS device in them (see Results).

Logic cells
-----------

``habitgrid.primitives.logic`` draws the CMOS gates of the blocks as three primitive kinds, ``inverter``, ``nand2`` and ``nor2``. Each takes ``nfet_width``, ``pfet_width`` and ``length`` in um, and every logic device is one finger of that width and length. A cell is an nfet row in a p-tap ring tied to VSS and, above it, a pfet row mirrored about the horizontal in an n-well with an n-tap ring tied to VDD. Both rings are strapped on met1 all round, so the inputs and the output cross from one row to the other on met2 over the two ring sides. The n-tap ring stands 0.68 um above the p-tap ring, which is the n-well enclosure of 0.18 um and the 0.5 um from the well to a p-tap that the pfet cells keep. No p-tap ring is drawn round the well, because the p-tap ring of the nfets ties the substrate and neither DRC nor the guard ring check asks for a second one.

Each row holds its logic fingers on one island between two dummy islands. Read from left to right, the columns and gates of the island are as below, so the A device sits beside Y in every row and the B device of a series stack sits at the supply.

.. list-table::
   :header-rows: 1

   * - Cell
     - nfet row
     - pfet row
   * - ``inverter``
     - Y, A, VSS
     - Y, A, VDD
   * - ``nand2``
     - Y, A, stack, B, VSS (series)
     - Y, A, VDD, B, Y (parallel)
   * - ``nor2``
     - Y, A, VSS, B, Y (parallel)
     - Y, A, stack, B, VDD (series)

The A gate bar faces the other row and has its pad on the right, and the B gate bar faces away from it with its pad on the left. Both rows have the same islands, so every input pad and the left Y column stand at the same x in both rows. A met1 riser runs from each pad and Y column to a via1 above its row, and where a row has Y on both end columns a met2 bus on a track nearer the row joins them. One vertical met2 link per net then runs from the landing in the nfet row to the landing in the pfet row. The links are 0.26 um wide, as much as a via1 needs, because the B pad and the Y column are only 0.43 um apart. The supply columns run on met1 straight to the far side of their ring.

No row has the body rail on both end columns, so the dummies stand on islands of their own 1.2 um from the logic island, with gate, source and drain on the body of their row, as in a MOS row of odd finger count. The schematic lists them as one group of two per row with all four terminals on the body, which LVS drops as shorted devices and the guard ring check counts.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - ``VDD``
     - met1
     - top side of the n-tap ring
   * - ``VSS``
     - met1
     - bottom side of the p-tap ring
   * - ``A``, ``B``
     - met2
     - on the input link, between the rings
   * - ``Y``
     - met2
     - on the output link, between the rings

The signal pins lie inside the cell rather than at its left edge, and a block reaches them on met3 over the rings. The pins of neighbouring links alternate between two heights 0.8 um apart about the middle of the gap between the rings, so each takes a via2 and a met3 pad in ``habitgrid.checks.pins``.

The six cells below are signed off in ``signoff/primitives.toml``. An inverter with an nfet of 0.42 um and a pfet of 1.0 um, 0.5 um long, is 86.4 um2, and a NAND2 with nfets of 0.84 um and pfets of 1.0 um, 0.5 um long, is 115.5 um2.

.. list-table::
   :header-rows: 1

   * - Cell
     - nfet (um)
     - pfet (um)
     - Length (um)
     - Area (um2)
   * - ``inverter_minimum``
     - 0.42
     - 0.42
     - 0.15
     - 70.5
   * - ``inverter_long``
     - 0.42
     - 0.42
     - 4.0
     - 171.5
   * - ``nand2_minimum``
     - 0.42
     - 0.42
     - 0.15
     - 88.3
   * - ``nand2_wide``
     - 2.0
     - 3.0
     - 0.5
     - 147.6
   * - ``nor2_minimum``
     - 0.42
     - 0.42
     - 0.15
     - 88.3
   * - ``nor2_long``
     - 0.42
     - 0.84
     - 2.0
     - 176.8

The ``logic`` bench, ``benches/logic.sp``, drives input A of each of the six cells from 0 V to 1.8 V in 1 ns at 2 ns and back at 22 ns, holds B at the level that lets A switch the output (high for ``nand2``, low for ``nor2``) and loads Y with 5 fF. Two more copies of each cell, one with every input low and one with every input high, draw their leakage from their own VDD source. For each cell the bench prints ``CELL_delay_ps``, the slower of the fall and rise delays from the input to the output, each at half the supply, and ``CELL_leak_pa``, the larger of the two leakages. The single edges and states are measured without being printed, so only these twelve figures are judged.

A row of the project's own in ``signoff/primitives.toml`` bounds each figure at every corner. The cells on a clock path, at the least length or at 0.5 um, may take 1 ns, a fifth of the time that the latch leaves before the reset starts, and the cells of 2 um and 4 um, which stay off that path, 200 ns of the 1 us in which DOUT settles. A least-length cell may leak 10 nA, because at most ten of them serve a fast path in a block, and a cell of 0.5 um or longer, which sits idle, 100 pA, because a hundred of them keep within 1 % of the 1 uA supply and read current rows. The tables give the figures of ``signoff run signoff/primitives.toml`` on the extracted netlists, on the change that adds these rows.

.. list-table:: Delay (ps), extracted
   :header-rows: 1

   * - Cell
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - sf
     - fs
   * - ``inverter_minimum``
     - 1000
     - 315
     - 426
     - 336
     - 300
     - 230
     - 401
     - 239
   * - ``inverter_long``
     - 200000
     - 5068
     - 5411
     - 5419
     - 4301
     - 4393
     - 5606
     - 4597
   * - ``nand2_minimum``
     - 1000
     - 338
     - 450
     - 361
     - 320
     - 245
     - 426
     - 297
   * - ``nand2_wide``
     - 1000
     - 450
     - 500
     - 437
     - 465
     - 400
     - 480
     - 419
   * - ``nor2_minimum``
     - 1000
     - 464
     - 604
     - 503
     - 434
     - 357
     - 574
     - 374
   * - ``nor2_long``
     - 200000
     - 3121
     - 3342
     - 3414
     - 2787
     - 2869
     - 3449
     - 2841

.. list-table:: Leakage (pA), extracted
   :header-rows: 1

   * - Cell
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - sf
     - fs
   * - ``inverter_minimum``
     - 10000
     - 14.5
     - 2.30
     - 59.3
     - 1.28
     - 3138
     - 1.38
     - 376
   * - ``inverter_long``
     - 100
     - 0.521
     - 2.57
     - 2.84
     - 0.124
     - 1.71
     - 0.522
     - 0.522
   * - ``nand2_minimum``
     - 10000
     - 29.0
     - 4.59
     - 119
     - 2.56
     - 6276
     - 2.77
     - 753
   * - ``nand2_wide``
     - 100
     - 1.83
     - 1.82
     - 3.77
     - 1.83
     - 4.85
     - 1.83
     - 1.83
   * - ``nor2_minimum``
     - 10000
     - 2.94
     - 2.30
     - 16.9
     - 0.632
     - 493
     - 1.49
     - 71.7
   * - ``nor2_long``
     - 100
     - 0.337
     - 0.343
     - 3.33
     - 0.330
     - 7.86
     - 0.621
     - 0.338

Leakage under about 0.01 pA is at the floor of the simulation, because the bench's gmin of 1e-15 S across each reverse-biased junction adds 1.8 fA. An operating point of one off pfet of 3 um by 0.5 um alone gives 0.92 pA with 1.8 V from source to drain and 0.01 pA with 0.1 V, at tt and ss from -40 C to 85 C, so this current follows the drain voltage rather than the temperature.

``tests/test_benches.py`` runs the bench at tt on the schematics. It compares the figures of ``inverter_minimum`` with a second simulation of the inverter alone, a transient under a piecewise-linear input whose crossings are read from the waveform and the supply current with the input low and high: 277.5 ps and 14.53 pA from the bench against a fall of 131.7 ps, a rise of 277.6 ps, 0.047 pA with the input low and 14.53 pA with it high. ``tests/cases/bench_logic_reversed_inverter.spice``, an inverter with a long nfet and a 1 Gohm load on Y, is slower to fall and draws more with its input low, and the bench gives 322.4 ps and 1800.1 pA against a fall of 322.5 ps, a rise of 158.1 ps, 1800.1 pA and 318.1 pA. The test also checks that the bench prints no other figure. A cell without its pfet, whose output never rises, voids the bench.

``tests/test_primitives.py`` and ``tests/test_pins.py`` draw an inverter with an nfet of 0.42 um and a pfet of 1.0 um and a NAND2 with nfets of 0.84 um and pfets of 1.0 um, both 0.5 um long, and a NOR2 with nfets of 0.42 um and pfets of 0.84 um, 0.15 um long. They run the guard ring check against the schematic that the writer gives each, check that each row lies in its closed ring, that the end fingers of both rows are dummies on the body of their row, and that the A device of each series stack sits at Y and the B device at the supply, which a stack with its inputs exchanged fails. They land a via2 stack on every pin and refuse each width and length just past its limits, 0.42 um and 100 um for the widths and 0.15 um and 20 um for the length.

Primitives
----------

.. list-table::
   :header-rows: 1

   * - Primitive
     - Function
     - Parameters
     - Guarantees
   * - MOS row
     - ``mos_row``
     - device, finger width, length, fingers, dummies
     - source and drain alternate, dummies at both ends tied to the body rail
   * - differential pair
     - ``differential_pair``
     - device, finger width, length, fingers per half, interdigitated or common-centroid, dummies
     - the halves share the source; each half has the same kinds of neighbours (dummy, own half, other half); the common-centroid pair is drawn in two rows with the halves exchanged in the upper one, so the centroids coincide in x and y, its upper row takes the gates from the other sides, so each half has one gate bar toward the bus band and one toward the ring, and its pads lie at the other ends, so each half has one ring-side riser beside an end of the ring; the buses run to the same end; the interdigitated pair is one row whose half centroids lie two finger pitches apart
   * - simple mirror
     - ``simple_mirror``
     - device, unit width, length, ratio, dummies
     - a unit is two fingers sharing a drain; the reference sits in the middle of the output units, one unit for an even ratio and two units with twice the output units for an odd ratio, so the centroids coincide, the ratio is exact in whole units and every source column is shared
   * - cascode mirror
     - ``cascode_mirror``
     - device, unit width and length, cascode width and length, ratio, dummies
     - as the simple mirror, with a cascode row above the bus band biased from the VCASC input; the reference cascode drain is the mirror gate (low-voltage cascode)
   * - switch array
     - ``switch_array``
     - device, width, length, count, shared source, dummies
     - independent gates; with a shared source the switches come in pairs on one island, otherwise each switch has its own island. The buses of a shared-source array run, from the bottom, the drains and then the gates of the even switches, the source, and the gates and then the drains of the odd switches in reverse, so the two switches of a pair see the same neighbours
   * - substrate guard ring
     - ``rings.ring`` with ``ptap``
     - enclosed box
     - closed p-tap ring, strapped on li1 and met1, tied to VSS
   * - n-well guard ring
     - ``rings.ring`` with ``ntap``
     - enclosed box
     - closed n-tap ring inside the n-well, strapped on li1 and met1, tied to VDD
   * - MIM capacitor
     - ``mim_capacitor``
     - plate width and length, or a capacitance through ``habitgrid.sizing.capacitor.plate_side``
     - one capm plate on a met3 bottom plate, its top plate joined to met4 by a via3 array, each plate reachable on its own metal at the cell edge
   * - inverter, NAND2, NOR2
     - ``inverter``, ``nand2``, ``nor2``
     - nfet width, pfet width, length
     - an nfet row in a p-tap ring and a pfet row in an n-tap ring inside the n-well, joined on met2 over the ring straps, with the A device of a series stack at Y

A parameter outside its range raises ``ParameterError`` naming the parameter, the value and the limit, and nothing is drawn.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Refused
   * - any width
     - under 0.42 um, over 100 um, or not a whole number of 5 nm steps
   * - any length
     - under 0.15 um, over 20 um, or not a whole number of 5 nm steps
   * - device
     - anything but nfet or pfet
   * - fingers of a common-centroid pair
     - an odd count
   * - arrangement
     - anything but interdigitated or common_centroid
   * - mirror ratio
     - not a whole number of at least 1
   * - switch count with a shared source
     - an odd count
   * - fingers, dummies, count
     - not a whole number of at least 1
   * - MIM plate width or length
     - under 1 um, over 30 um, not a whole number of 5 nm steps, or over 20 times the other side
   * - capacitance given to ``plate_side``
     - not a positive number, or a square side outside 1 um to 30 um

Where klayout.db draws
----------------------

laygo2 holds every shape of the templates and cells, but three steps are done with klayout.db. The GDS is written by ``habitgrid.tech.draw.write_gds``, because laygo2's own GDS output needs gdspy, which is not used here; the same function draws the pin purpose shapes and the text labels of the ports. The LEF abstract is written by ``habitgrid.abstract`` from the GDS. Each pin takes its direction and use from the port table of its kind of cell in ``habitgrid.ports``, VDD and VSS being INOUT with USE POWER and USE GROUND, the pins of the devices ANALOG and those of the logic cells SIGNAL. Every metal from li1 to met4 that the cell uses is obstructed over the whole cell but for the pins on it and a window over each pin below, where a via stack can land clear of the drawn metal. The integrating sampler's datasheet gives the rule under Views. The pictures below are drawn by ``habitgrid.images`` with klayout.lay. The MIM capacitor adds no step of its own. Its capm, via3 and met4 shapes are laygo2 rectangles like those of the other layers, and ``write_gds`` maps them through the layer map. The logic cells add none either, and neither do the blocks, which place their cells as laygo2 virtual instances and add their wiring as laygo2 rectangles. ``write_gds`` opens the instances itself rather than through laygo2's ``get_element_position``, which has no R180 transform, and the latch sampler turns its left middle cell by R180.

Signed-off cells
----------------

The cells in ``signoff/primitives.toml`` are generated from ``sizes/primitives.toml``, which ``python -m habitgrid.sizing.primitives`` writes. The schematics in ``cells/`` are written by ``python -m habitgrid.netlist.primitives`` from topologies kept apart from the layout code.

``make`` writes every generated view under ``build/`` and never into a committed folder: the device tables to ``build/tables``, the sizes to ``build/sizes``, the schematics to ``build/cells``, and the layouts and abstracts to ``build/gds`` and ``build/lef``. Each step reads the committed output of the step before it. The ``[[rebuilt]]`` rows of ``signoff/primitives.toml`` fail when a committed table, sizes file, schematic or abstract differs from the one just built, and ``make views`` copies the built views into the committed folders after a change. The pictures in ``doc/images`` are drawn by ``make images`` and are not compared.

.. list-table::
   :header-rows: 1

   * - Committed view
     - Built by
     - Compared with
   * - ``sizes/tables/*.csv``
     - ``make tables``
     - ``build/tables/*.csv``
   * - ``sizes/primitives.toml``
     - ``make sizes``
     - ``build/sizes/primitives.toml``
   * - ``cells/*.spice``
     - ``make netlists``
     - ``build/cells/*.spice``
   * - ``lef/*.lef``
     - ``make layouts``
     - ``build/lef/*.lef``

.. list-table::
   :header-rows: 1

   * - Cell
     - Primitive
     - Sizes
     - Area (um2)
   * - ``nmos_row``
     - MOS row, nfet
     - 4 fingers of 1.0 um by 0.5 um
     - 57.5
   * - ``pmos_row``
     - MOS row, pfet
     - 2 fingers of 2.0 um by 0.15 um
     - 78.9
   * - ``input_pair``
     - differential pair, common-centroid
     - 4 fingers of 2.0 um by 3.5 um per half
     - 338.7
   * - ``small_pair``
     - differential pair, interdigitated
     - 2 fingers of 1.0 um by 1.0 um per half
     - 91.0
   * - ``simple_mirror``
     - simple mirror, nfet, 1:2
     - units of 2 x 3.5 um by 10.0 um
     - 770.5
   * - ``simple_mirror_pmos``
     - simple mirror, pfet, 1:3
     - units of 2 x 1.5 um by 16.0 um, reference doubled
     - 2712.6
   * - ``cascode_mirror``
     - cascode mirror, 1:4
     - units of 2 x 3.0 um by 10.0 um, cascodes 2 x 1.0 um by 1.0 um
     - 1551.1
   * - ``cascode_mirror_small``
     - cascode mirror, 1:2
     - units of 2 x 0.5 um by 2.0 um, cascodes 2 x 0.5 um by 0.5 um
     - 247.0
   * - ``reset_switches``
     - switch array, pfet, shared source
     - 2 switches of 1.0 um by 0.5 um
     - 128.9
   * - ``nmos_switches``
     - switch array, nfet, separate sources
     - 4 switches of 0.42 um by 0.15 um
     - 165.0
   * - ``integration_capacitor``
     - MIM capacitor, 1.2 pF
     - plate of 24.345 um by 24.345 um
     - 636.3
   * - ``small_capacitor``
     - MIM capacitor, 0.1 pF
     - plate of 6.92 um by 6.92 um
     - 60.8

The cells below are drawn at the edges of the parameter ranges (minimum width and length, one finger, odd finger counts, long devices, pfet versions of every primitive, the smallest, largest and narrowest MIM plates) and signed off in the same configuration, so that each generator is tried beyond the sizes the blocks use. The six logic cells at the end are measured by the ``logic`` bench, and the others have no bench.

.. list-table::
   :header-rows: 1

   * - Cell
     - Primitive
     - Sizes
     - Area (um2)
   * - ``nmos_row_minimum``
     - MOS row, nfet
     - 1 x 0.42 um by 0.15 um, 1 dummy a side
     - 48.2
   * - ``nmos_row_wide``
     - MOS row, nfet
     - 8 x 5.0 um by 0.15 um, 2 dummies a side
     - 98.7
   * - ``pmos_row_long``
     - MOS row, pfet
     - 3 x 0.42 um by 4.0 um, 1 dummy a side
     - 233.7
   * - ``pmos_row_single``
     - MOS row, pfet
     - 1 x 3.3 um by 0.5 um, 3 dummies a side
     - 163.6
   * - ``pair_minimum``
     - differential pair, nfet
     - 1 x 0.42 um by 0.15 um a half, interdigitated
     - 65.7
   * - ``pair_odd``
     - differential pair, nfet
     - 3 x 0.42 um by 0.15 um a half, interdigitated
     - 77.4
   * - ``pmos_pair``
     - differential pair, pfet
     - 5 x 1.5 um by 0.6 um a half, interdigitated
     - 223.2
   * - ``centroid_pair_wide``
     - differential pair, nfet
     - 4 x 2.0 um by 0.5 um a half, common-centroid
     - 166.4
   * - ``pmos_centroid_pair``
     - differential pair, pfet
     - 2 x 0.5 um by 0.15 um a half, common-centroid
     - 154.5
   * - ``mirror_unity``
     - simple mirror, nfet
     - 1:1, units of 2 x 0.42 um by 0.15 um, reference doubled
     - 51.9
   * - ``mirror_ratio5``
     - simple mirror, nfet
     - 1:5, units of 2 x 2.5 um by 1.0 um, reference doubled
     - 298.5
   * - ``pmos_mirror_ratio4``
     - simple mirror, pfet
     - 1:4, units of 2 x 0.6 um by 0.15 um
     - 104.9
   * - ``cascode_mirror_unity``
     - cascode mirror, nfet
     - 1:1, units of 2 x 0.42 um by 0.15 um, cascodes 0.42 um by 4.0 um, reference doubled
     - 494.7
   * - ``cascode_mirror_long``
     - cascode mirror, nfet
     - 1:3, units of 2 x 3.0 um by 8.0 um, cascodes 3.0 um by 0.15 um, reference doubled
     - 2169.7
   * - ``pmos_cascode_mirror``
     - cascode mirror, pfet
     - 1:2, units of 2 x 1.0 um by 1.0 um, cascodes 1.0 um by 0.5 um
     - 381.1
   * - ``pmos_switches_shared``
     - switch array, pfet
     - 4 x 0.42 um by 0.15 um, shared source
     - 163.1
   * - ``nmos_switch_single``
     - switch array, nfet
     - 1 x 3.0 um by 2.0 um, separate source
     - 151.2
   * - ``capacitor_minimum``
     - MIM capacitor
     - plate of 1.0 um by 1.0 um
     - 3.5
   * - ``capacitor_largest``
     - MIM capacitor
     - plate of 30.0 um by 30.0 um
     - 953.6
   * - ``capacitor_narrow``
     - MIM capacitor
     - plate of 1.5 um by 30.0 um, aspect ratio 20
     - 73.5
   * - ``inverter_minimum``
     - inverter
     - nfet and pfet of 0.42 um by 0.15 um
     - 70.5
   * - ``inverter_long``
     - inverter
     - nfet and pfet of 0.42 um by 4.0 um
     - 171.5
   * - ``nand2_minimum``
     - NAND2
     - nfets and pfets of 0.42 um by 0.15 um
     - 88.3
   * - ``nand2_wide``
     - NAND2
     - nfets of 2.0 um and pfets of 3.0 um, 0.5 um long
     - 147.6
   * - ``nor2_minimum``
     - NOR2
     - nfets and pfets of 0.42 um by 0.15 um
     - 88.3
   * - ``nor2_long``
     - NOR2
     - nfets of 0.42 um and pfets of 0.84 um, 2.0 um long
     - 176.8

The areas are those of the ``signoff run signoff/primitives.toml`` in the CI run described under Run times. Those of the MIM capacitor cells come from ``signoff run signoff/primitives.toml --only drc,lvs,pex,lef,rebuilt`` on the change that added them, and those of the logic cells from ``signoff run signoff/primitives.toml`` on the change that added them.

.. image:: images/input_pair.png
.. image:: images/small_pair.png
.. image:: images/cascode_mirror.png
.. image:: images/cascode_mirror_small.png
.. image:: images/simple_mirror.png
.. image:: images/simple_mirror_pmos.png
.. image:: images/nmos_row.png
.. image:: images/pmos_row.png
.. image:: images/reset_switches.png
.. image:: images/nmos_switches.png
.. image:: images/integration_capacitor.png
.. image:: images/small_capacitor.png
.. image:: images/inverter_minimum.png
.. image:: images/inverter_long.png
.. image:: images/nand2_minimum.png
.. image:: images/nand2_wide.png
.. image:: images/nor2_minimum.png
.. image:: images/nor2_long.png

Sizing of the input pair
------------------------

``habitgrid.sizing.mismatch`` reads the kit's threshold mismatch constant (3.356 mV um for nfet_01v8, 5.856 mV um for pfet_01v8) and the nfet size factor from the model files under ``$PDK_ROOT/sky130A/libs.tech`` at run time. The offset sigma of a pair is sqrt(2) times the constant over sqrt(W L), times the size factor of the finger width and length. The size factor is 1.11 for a 2 um finger, so 4 fingers of 2 um by 3 um give 1.08 mV. The sizing code lengthens the pair in 0.25 um steps until the prediction reaches 1.0 mV, which puts the 6 mV rows of the sampler at six sigma, and stops at 3.5 um (28 um2 per device, 0.99 mV).

Every schematic device group carries ``mult`` equal to ``m``, because the kit scales its mismatch draw by 1/sqrt(l w mult) and does not see ``m``. The extracted netlist has one instance per finger, each with its own draw.

The prediction is compared in ``tests/test_benches.py`` with a 30-sample ngspice Monte Carlo of the pair at tt_mm (30 copies in one deck, each with its own draw), within 15 %. It gave 0.955 mV against 0.99 mV predicted.

Device tables
-------------

``make tables`` runs ``python -m habitgrid.sizing.tables``, which sweeps the gate of one 1 um wide nfet_01v8 and pfet_01v8 at a drain-source voltage of 0.9 V, at lengths from 0.15 um to 20 um and at the seven corners of ``signoff/primitives.limits.toml``. It writes ``sizes/tables/nfet_01v8.csv`` and ``sizes/tables/pfet_01v8.csv`` with the gate-source voltage, ID/W, gm/ID and intrinsic gain, thinned to the points that keep a linear interpolation in log ID/W within 0.5 % of gm/ID. The kit's pfet model fails ngspice's parameter check at 1 um width and lengths of 6 um and more at the ss corners ("Pclm is not positive"), and the tables record those lengths as refused. A lookup there, at a corner or length that the table lacks, or outside its range of ID/W, fails with a message naming the table. ``tests/test_tables.py`` compares gm/ID and the gate-source voltage of both devices at 10 nA per um, 2 um long, at ss and 85 C, with a fresh ngspice operating point, within 2 % and 3 mV.

Sizing of the mirrors
---------------------

A mirror's random ratio error is gm/ID times the threshold difference of its reference and output. Each finger is its own kit instance with its own draw, so the sigma of the signed ratio error is gm/ID times the threshold sigma of one finger times sqrt(1/n_ref + 1/n_out), with n the finger counts. ``habitgrid.sizing.primitives`` takes gm/ID from the tables at tt at the finger current (10 nA for a unit of 20 nA) and the threshold sigma from ``habitgrid.sizing.mismatch``, tries unit widths from 0.5 um to 4 um in 0.5 um steps at the table lengths up to 20 um, and keeps the least gate area whose prediction is at most 1.2 %. The target leaves room under the 2 % ``mirror_match`` limit, because the locked seeds of ``pair_offset`` read 1.3 times its prediction.

.. list-table::
   :header-rows: 1

   * - Cell
     - Unit
     - Fingers, reference to output
     - Predicted sigma (%)
   * - ``cascode_mirror``
     - 2 x 3.0 um by 10 um
     - 2 to 8
     - 1.17
   * - ``simple_mirror``
     - 2 x 3.5 um by 10 um
     - 2 to 4
     - 1.18
   * - ``simple_mirror_pmos``
     - 2 x 1.5 um by 16 um
     - 4 to 12
     - 1.15

The sizing prints the prediction of every mirror and writes it to ``sizes/primitives.toml`` as ``sigma_pct``. The range cells are not sized for matching and predict 0.97 % (``cascode_mirror_long``) to 97 % (``mirror_unity``, where the linear estimate means no more than a very large error). Three units of 30 um2 meet the target for ``cascode_mirror`` (1.5 um by 20 um, 2.5 um by 12 um and 3 um by 10 um), and the search keeps the one of least sigma. ``simple_mirror_pmos`` is a row about 300 um long.

``tests/test_benches.py`` compares the prediction for ``cascode_mirror`` with ngspice Monte Carlo of its schematic at tt_mm, many copies in one deck each with its own draws. 300 copies of seed 1 read 1.29 %, within the 15 % of the test. The first 30 copies of seed 1 read 1.49 %, 27 % over the prediction, which fails the 20 % of its test, and that case stays in as a listed failure. Seeds 2 to 5 read 1.18 % to 1.30 % over 30 copies, and 1000 copies read 1.23 %, so the prediction is about 5 % low.

Pair wiring balance
-------------------

``habitgrid.checks.balance`` reads the netlist that ``signoff extract`` writes and fails when the wiring capacitance of two nets, to one other net or to all nets, differs by more than a tolerance, in percent of the larger or in fF. A net split by resistance extraction into pieces ``NET__N`` counts as one. ``make balance`` runs it on ``input_pair`` and ``centroid_pair_wide``, GP and GN to VSS and DP and DN to all nets, within 5 %.

.. list-table::
   :header-rows: 1

   * - Cell
     - GP to VSS (fF)
     - GN to VSS (fF)
     - DP in all (fF)
     - DN in all (fF)
   * - ``input_pair``
     - 7.045
     - 7.279
     - 7.625
     - 7.649
   * - ``centroid_pair_wide``
     - 2.750
     - 2.781
     - 4.947
     - 4.977

The two rows of a common-centroid pair are offset along the placement grid where their risers cannot interleave, as in ``centroid_pair_wide``, so the lower row ends near the left side of the ring and the upper row near the right side. The upper row therefore has its gate pads at the other ends, and each half has one long ring-side riser beside an end of the ring. The interdigitated pairs are one row with GP on the band side and GN on the ring side, and they are not balanced: ``small_pair`` gives 1.59 fF against 2.49 fF to VSS. ``pmos_centroid_pair``, with dummies on islands of their own at 0.15 um, gives DP 3.69 fF against DN 3.48 fF in all, 5.7 % apart. These figures come from ``signoff extract`` of the cells as committed here, and only the two cells above are checked.

Results
-------

The three binding rows of ``signoff/primitives.limits.toml`` and the rows of the project's own were met after extraction in the ``signoff run signoff/primitives.toml`` of the ``.ci/run`` below, which ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``mirror_ratio`` (%, at most 2)
     - ``mirror_compliance`` (V, at most 0.3)
   * - tt
     - 0.062
     - 0.131
   * - ss_cold
     - 0.069
     - 0.117
   * - ss_hot
     - 0.052
     - 0.146
   * - ff_cold
     - 0.083
     - 0.114
   * - ff_hot
     - 0.063
     - 0.142
   * - sf
     - 0.071
     - 0.129
   * - fs
     - 0.055
     - 0.132

The output compliance is the lowest output voltage above which the output current stays within 1 % of its own value at 0.9 V. The ``mirror`` bench sweeps the output from 0 V to 0.288 V in 12 mV steps before the last point sets it to 0.9 V, and prints the last fall of that error through 1 % as ``compliance_v``. Where the last swept point, at 0.288 V, is not within 1 %, it prints the held 0.9 V itself, which fails the row. Between 0.288 V and 0.9 V the output is not swept. The row ``mirror_compliance`` of the project's own holds the figure at 0.3 V or less at every corner, and ``mirror_compliance_mismatch`` holds every one of the 30 fixed-seed samples to the same limit. A cascode mirror serving as a tail has its output on an input pair's common source, which sits at 0.345 V or more in the integrator at its 0.9 V input common mode, by the review of the sampler's departures from the plan.

The rows hold the library's 1:4 ``cascode_mirror`` only. The integrator's tail is a 1:1 cascode mirror of its own sizes with its cascode gates on IBIAS, drawn by the same generator, and no row holds its compliance. By the reviewer's sweep of its schematic devices it settles within 1 % only at 0.361 V at ss_cold and 0.350 V at ff_cold, so at ss_cold its current at the tail node is about 1.04 % below its value at 0.9 V. That moves only the common-mode drop of the integrator, and the pattern rows hold. Over the 30 samples the compliance read 0.129 V to 0.132 V. Taken against each sample's own current, the figure no longer depends on the ratio error, which in some samples of other seeds stays above 2 % down to 0.3 V. With ``signoff sim signoff/primitives.toml mirror --samples 30 --seed 40961`` and ``--seed 8893`` every sample gave a figure, 0.129 V to 0.132 V, among them samples 4 and 17 of the first seed and 3 and 20 of the second, whose ratio errors of -2.57 %, -2.56 %, -2.08 % and -2.09 % had left the former 2 % measure without a crossing.

The bench prints the magnitude of the ratio error, ``ratio_error_pct``, for ``mirror_ratio``, so an output that is too low fails the row as surely as one too high, and the signed ``ratio_deviation_pct`` for ``mirror_match``.

``mirror_match`` gave a sigma of 0.957 % over 30 fixed-seed samples at tt (at most 2 %). On the schematic, ``signoff sim signoff/primitives.toml mirror --schematic`` gave 1.44 %. The extracted netlist draws one sample per finger instance, in another order than the schematic, so its 30 samples differ from the schematic's.

``pair_offset`` gave a sigma of 1.146 mV over 30 fixed-seed samples at tt (at most 1.5 mV). On the schematic it gave 1.293 mV. In 30-sample schematic runs the seeds of the row, 1 to 30, read about 1.3 times the predicted sigma, while seeds 31 to 60 and 61 to 90 read 0.99 and 0.97 times, so the row has less margin than the prediction suggests.

Diffusion length and well proximity are not simulated, because the extracted netlist gives no sa, sb or sc values. The abutted dummies and the common-centroid input pair are drawn for those effects, and no run here shows their benefit.

The ``mirror`` bench biases VCASC from a diode-connected nfet_01v8 of 0.42 um by 10 um fed with three times the reference current. The fault ``mirror_output_low`` removes one output unit from the layout and the schematic alike and is caught by ``spec:mirror_ratio`` at every corner (24.8 % to 24.9 %).

The guard ring check ``python -m habitgrid.checks.rings`` passes on every transistor cell (``make rings``). The five MIM capacitor cells hold no MOS device in their schematics, and the check reports them as not applicable. Given a configuration, the check reads the schematics of all its cells, so that a block's schematic may instantiate the subckt of another cell, and an instance of a subckt that no schematic read defines fails the cell. Given ``--config`` and ``--sizes``, it takes the cells, their layouts and their schematics from the configuration, and it fails before checking anything when the configuration lists no cell or when its list differs from the cells that the build's loader reads from the sizes file. It fails a device unless the innermost closed ring of its own body tap around it, judged on the tap layer alone, lies within 5 um of its diffusion on the nearest side, and unless that ring holds no other ring of the same tap. The second condition catches a device whose own ring is missing inside a block ring that passes close by it, because the block ring holds the rings of the other primitives. The distance is not required on every side, because a row of islands in one ring puts the far side of an end island more than 5 um away.

Antenna check
-------------

signoff does not run the kit's antenna rules, so ``make antenna`` runs ``python -m habitgrid.checks.antenna`` on every cell of ``signoff/primitives.toml`` and ``signoff/integrating_sampler.toml``, the blocks included, as a stage of ``make test`` after the guard ring check. For each cell Magic reads the GDS in a folder of its own with the kit's ``sky130A.magicrc``, extracts it and runs ``antennacheck``. The check fails a cell on any violation, and also when its layout is missing or unreadable, when the GDS holds no cell of its name, when Magic exits with an error or does not print the marker that follows the report, and when a report line cannot be read.

The kit's Magic tech file uses the partial model, in which the wiring of each layer is weighed against the gate area on its own. A line's sidewall area, its perimeter times the layer's thickness, may be 400 times the gate area on met1 to met5 and 75 times on li1, and the area of a contact or via 3 to 6 times. A diode on the net raises the limit by the terms that the tech file gives for each layer. Magic adds the area of the contact under a line to the line's area, and it prints every layer's ratio scaled to the met1 limit of 400. The check also fails a cell when Magic reports an error while reading or extracting it, and when the number of MOS devices that Magic extracts differs from the MOS count of the cell's schematic, because in either case gates may go unchecked.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Cells
     - Violations
   * - ``signoff/primitives.toml``
     - 38
     - none
   * - ``signoff/integrating_sampler.toml``
     - 8, the top cell, the integrator, the latch sampler, the StrongARM core and the four logic cells
     - none

A one-off run with every limit of a copy of the tech file divided by 8 showed how far the cells stand from the rules. The closest gates were in ``nmos_switches``, at about 0.40 of the met2 limit, and ``pmos_switches_shared``, at about 0.31, and no other gate reached 0.17 of a limit. The blocks showed no violation even then, because most of their gates are wired to drains, which count as diodes.

``tests/test_antenna.py`` draws its cases with ``tests/cases/make_antenna_cases.py`` into a temporary folder on every run: an nfet of 0.42 um by 0.15 um on a line 3 % past and 3 % under the limit on met1, met2 and li1, a gate on a met1 line three times the limit with and without an n+ diode, a GDS whose only cell has another name, one whose line past the limit lies on a datatype that Magic cannot read, and a garbled, a truncated and a missing file. The met1 and li1 ratios that Magic prints agree with the sidewall area over the gate area measured on the drawn GDS within 0.01 %.

Magic does not check poly. Its antenna check starts from the plane above the gate, and a gate on a poly line three times the kit's poly limit of 50 passes, which ``tests/test_antenna.py`` keeps as an expected failure. A one-off measurement with klayout.db of every joined poly shape of the built cells, its perimeter times the poly thickness of 0.18 um over its gate area, gave at most 18.0 in ``mirror_unity`` and ``cascode_mirror_unity``, against the limit of 50. No check holds that figure.

Run times
---------

The times below are from ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` in a fresh clone of main at commit 38b1a6f, beside a copy of the locked files, on two cores of the development machine. The whole run took 36.2 minutes and passed. The results above, the logic tables among them, come from its primitives sign-off, whose ``spec/values.csv`` is the same, byte for byte, as that of the sign-off at commit 1b5526a.

.. list-table::
   :header-rows: 1

   * - Stage
     - Seconds
   * - ``make setup`` (Debian packages, virtual environment)
     - 32
   * - ``make`` (device tables, sizes, schematics, layouts, abstracts)
     - 57
   * - pytest
     - 203
   * - guard ring check, both configurations
     - 4
   * - antenna check, both configurations
     - 34
   * - wiring balance check, with ``signoff extract``
     - 6
   * - ``signoff run signoff/integrating_sampler.toml``, with its five faults
     - 1602
   * - ``signoff run signoff/primitives.toml``, with its nine faults
     - 176
   * - check of the integrating sampler's results tables
     - 0

In the primitives sign-off the spec check took 62 s and the faults check 113 s. By the times at which each run's deck and log were written, a ``mirror`` run took 1.78 s on average (9.72 s at most), a ``pair`` sample 1.10 s (2.45 s at most) and a ``logic`` run 2.49 s (3.12 s at most), two runs at a time. The ``mirror`` bench sweeps the output in 26 points for the compliance, where a sweep of 201 points had taken about 9 s a run. signoff loads the models from the files of the kit's combined library directly, which takes well under a second, where loading them through ``.lib`` of ``sky130.lib.spice`` takes 10 s to 13 s per run.
