Integrating sampler
===================

The integrating sampler decides each bit of the receiver's baseband. It integrates the differential input over the low half of each bit clock on two capacitors and decides the sign of the result at the rising edge of CLK with a StrongARM latch. DOUT holds that decision until the next rising edge, and it is high when INP was above INN. The block runs from 1.8 V and draws a few tens of nanoamperes, the bias current included.

This is a first draft. The integrator and the latch sampler with its StrongARM core and logic cells are drawn and signed off on their own, and the top cell is not. The two offset rows were run on the extracted latch sampler and the other rows on the schematics.

Design
------

The integrator is an NMOS input pair in weak inversion with a tail current mirrored 1:1 from IBIAS. Each drain has a MIM capacitor to VSS, which a PMOS switch resets to VDD. The INP half discharges OUTN, so OUTP stays higher when INP is above INN. While CLK is low the switches are off and each capacitor is discharged by its half of the tail current, so both outputs fall from VDD and their difference grows with the integral of the input.

The latch sampler takes OUTP and OUTN on the gates of its StrongARM input pair. The StrongARM evaluates while CLK is high and precharges while it is low. Each StrongARM output drives a sense inverter of the least widths, a NOR set-reset latch on the two inverter outputs holds the decision through the precharge, and an inverter drives DOUT. The sense inverters give the StrongARM the same load at the start of every decision, which a set-reset latch on its outputs would not.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - ``integrator``
     - input pair, self-cascode tail mirror from IBIAS, two PMOS reset switches, two integration capacitors
   * - ``strongarm``
     - NMOS input pair, cross-coupled nfets on the separate nodes P and Q, cross-coupled pfets, four precharge pfets, clocked tail
   * - ``inverter``, ``sense_inverter``, ``nor2``, ``delay_inverter``
     - logic cells at lengths of 0.5 um, and 4 um in the delay chain
   * - ``latch_sampler``
     - ``strongarm``, two ``sense_inverter``, the set-reset latch of two ``nor2`` and the output ``inverter``
   * - ``integrating_sampler``
     - ``integrator``, ``latch_sampler``, a clock buffer of two inverters and a reset delay of three delay inverters

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.8 V
   * - VSS
     - ground
     -
   * - INP, INN
     - input
     - differential baseband, common mode 0.9 V
   * - IBIAS
     - input
     - bias current of 20 nA, sunk into an NMOS diode, so the pin sits between 0.36 V and 0.51 V over the corners
   * - CLK
     - input
     - bit clock, 10 kHz, 50 % duty, high resets the integrator
   * - DOUT
     - output
     - decision of the last integration, high when INP was above INN

Timing
------

Bit k spans k tbit to (k + 1) tbit. CLK is high for the first half of the bit, which resets the integrator, and low for the second half, which integrates. The rising edge at (k + 1) tbit decides bit k, and DOUT changes a few nanoseconds later.

The reset switches are driven by CLK through the inverting chain of delay inverters, so at the rising edge the latch decides before the outputs are pulled back to VDD. At the falling edge the same delay holds the reset a little longer, and the integration window is half a bit minus that delay.

The table gives the delays after each edge from the pattern bench, as the earliest and latest over the 32 bits. The latch has decided when its falling output crosses 0.9 V. A reset switch conducts once its gate is below 1.4 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Latch decided after the rising edge (ns)
     - DOUT after the rising edge (ns)
     - Reset switch on after the rising edge (ns)
     - Reset switch off after the falling edge (ns)
   * - tt
     - 4.3 to 4.6
     - 6.4 to 6.5
     - 14.0 to 14.6
     - 22.9 to 23.2
   * - ss_cold
     - 4.1 to 4.5
     - 6.4 to 6.8
     - 14.6 to 14.7
     - 22.7
   * - ss_hot
     - 6.6 to 7.7
     - 9.9 to 10.0
     - 17.2 to 17.6
     - 28.0
   * - ff_cold
     - 3.1 to 3.3
     - 4.6 to 4.7
     - 11.1 to 11.2
     - 18.6
   * - ff_hot
     - 4.5 to 4.8
     - 6.3
     - 13.7 to 14.0
     - 22.1
   * - sf
     - 4.1 to 4.4
     - 6.5 to 6.6
     - 14.6 to 15.1
     - 24.4
   * - fs
     - 4.5 to 4.9
     - 6.4 to 6.6
     - 13.5 to 13.8
     - 21.7

The latch therefore decides at least 9.5 ns before the reset starts, at ss_hot. The reset starts earlier than the 20 ns intended for the delay chain, so the margin rests on the latch being fast.

The StrongARM's input pair couples its precharge onto the integrator outputs. At each falling edge of CLK the outputs rise 50 mV to 70 mV above VDD while the reset switches are still on, and the integration starts about 15 mV above VDD on both sides. At each rising edge both outputs drop by about 70 mV while the latch evaluates. Both effects are common to the two outputs.

Sizing
------

The sizes are written by ``python -m habitgrid.sizing.integrating_sampler`` into ``sizes/integrating_sampler.toml``, and the schematics by ``python -m habitgrid.netlist.integrating_sampler``.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - integrator input pair
     - four fingers of 2 um by 3.5 um per side, common centroid, 28 um2 per device
     - pair offset of 0.99 mV sigma
   * - tail mirror
     - units of 3 um by 10 um, cascodes of 6 um by 1 um, four fingers each, ratio 1
     - 20 nA of tail from 20 nA of IBIAS
   * - reset switches
     - pfet, 1 um by 0.5 um
     - settle the capacitor within the reset phase
   * - integration capacitors
     - the primitive ``integration_capacitor``, MIM, 24.345 um by 24.345 um, 1.2 pF
     - common-mode drop of 0.416 V at tt
   * - StrongARM input pair
     - two fingers of 2.5 um by 2 um per side, 10 um2 per device
     - input share of the latch offset 1.65 mV sigma
   * - StrongARM cross-coupled nfets and pfets
     - 2 um by 1 um
     -
   * - StrongARM precharge pfets
     - 1 um by 0.5 um
     -
   * - StrongARM tail
     - 0.42 um by 2 um
     -
   * - inverter
     - nfet 0.42 um, pfet 1 um, both 0.5 um long
     - short devices leak too much at ff_hot
   * - sense inverter
     - nfet and pfet 0.42 um, both 0.5 um long
     - the least load on the StrongARM outputs
   * - nor2
     - nfets 0.42 um, pfets 1 um, all 0.5 um long
     -
   * - delay inverter
     - nfet and pfet 0.42 um by 4 um, three in the chain
     - reset delay

The sizing code predicts the integrator at each corner as below, next to what the pattern bench measured at the decision of a 6 mV bit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail (nA)
     - Capacitor (pF)
     - Output predicted (mV)
     - Output measured (mV)
     - Common mode predicted (V)
     - Common mode measured (V)
   * - tt
     - 20.0
     - 1.200
     - 62.7
     - 63.7
     - 1.384
     - 1.407
   * - ss_cold
     - 14.0
     - 1.348
     - 49.7
     - 50.6
     - 1.541
     - 1.561
   * - ss_hot
     - 14.0
     - 1.348
     - 33.0
     - 34.5
     - 1.541
     - 1.560
   * - ff_cold
     - 26.0
     - 1.060
     - 115.1
     - 113.6
     - 1.187
     - 1.216
   * - ff_hot
     - 26.0
     - 1.060
     - 77.4
     - 78.4
     - 1.187
     - 1.214
   * - sf
     - 20.0
     - 1.200
     - 62.7
     - 63.9
     - 1.384
     - 1.406
   * - fs
     - 20.0
     - 1.200
     - 62.6
     - 63.5
     - 1.384
     - 1.407

The measured common mode is 19 mV to 29 mV higher than predicted, because the integration starts above VDD. The sizing code also predicts a latch offset of 1.70 mV sigma at a common mode of 1.1 V and 2.06 mV at 1.6 V. Over the 30 locked samples the schematic gave 2.10 mV and 2.94 mV and the extracted latch sampler 1.64 mV and 2.00 mV. The extracted netlist numbers its devices in another order, so each device takes another draw, and the 30-sample figure at 1.6 V has moved between 2.0 mV and 3.0 mV with nothing but the order of the draws changed.

Benches
-------

The benches are in ``benches/`` and run under ``signoff sim signoff/integrating_sampler.toml``, which supplies the models, corners, seeds and cells. ``pattern.sp`` and ``ripple.sp`` are generated by ``python -m habitgrid.benches``, which holds the pattern.

Every bench draws IBIAS from the VDD node, so it counts in the supply current, and drives CLK as VDD times a clock of 0 and 1, so the clock follows a rippled supply. The clock edges are written out as PWL points, which give the breakpoints. ngspice's pulse source can drop the end of an edge that starts on a whole period, and with a step of 1 us the integrator outputs then start a bit 0.1 V high. The transients use the gear method, because the trapezoidal rule leaves the supply current ringing after each edge.

The pattern bench applies 32 bits of plus and minus 6 mV with 16 of each sign, single bits, runs of two and runs of eight, changing at the bit boundaries. DOUT is read a quarter bit after each rising edge, so the count is printed whatever the circuit does. The supply current is averaged over the 32 whole periods after the first falling edge. The operating point leaves the StrongARM balanced with CLK high, and it draws 1.2 uA to 13 uA, depending on the corner, until the first falling edge, which the average leaves out. The differential output and its common mode are printed at the decision of bit 16, a minus bit after eight plus bits, as ``output_minus_mv`` and ``common_mode_minus_v``, and of bit 26, a plus bit after eight minus bits, as ``output_plus_mv`` and ``common_mode_plus_v``.

The ripple bench is the pattern bench with a square wave on VDD at the bit rate, high while CLK is high at ripple_phase 0 and later by ripple_phase of a bit otherwise.

The offset bench clocks ``latch_sampler`` alone with five rising edges 60 ns apart. A sampler whose load depends on its state has a threshold that depends on its last decision, as the first schematic with a NAND set-reset latch on the StrongARM outputs had (9 mV to 20 mV). The bench therefore sets the latch high, then low, tries the input called upper, sets it high and tries the input called lower. One bisection finds the input that lifts DOUT from a low decision and another the input that drops it from a high one, both within plus and minus 100 mV, in 12 steps that share their 14 transients. Every decision is read 40 ns to 58 ns after its edge, because a decision near the threshold takes over 15 ns at ss_hot after extraction. offset_mv is the mean of the two thresholds and hysteresis_mv half their distance. The run prints an error and no figure when an end of the range or a setting edge does not decide as expected. A Monte Carlo sample keeps its mismatch through the ``alterparam`` and ``reset`` of the search.

The sine bench integrates a sinusoid of amplitude vsin with ``cycles`` whole periods between 20 ns after the falling edge and the rising edge, in one copy of the block, and a DC input of the same amplitude in a second copy. rejection_db is 20 log10 of the ratio of their differential outputs at the rising edge.

``tests/test_sampler_benches.py`` checks the benches themselves. With a stand-in block whose DOUT never leaves VSS or VDD, the pattern bench counts the bits of that level in an unbalanced pattern. With the input inverted the real block must count none. A latch sampler with three StrongARM input fingers on INP against two on INN must give an offset of minus n UT ln 1.5 for n from 1.2 to 1.6, and it gave -13.4 mV at 1.6 V. A latch sampler whose DOUT never moves must make the offset search fail without a figure. The tests also compare the committed pattern and ripple decks with the generator and check the ripple's phase.

Results
-------

Every row was run at the corners that it names, and the rows with samples over 30 samples at tt, in ``signoff run signoff/integrating_sampler.toml`` on the development machine. The pattern, ripple and sine rows ran on the schematics with the sources of the commit that added this section, and gave the same figures to the digits shown in the run of the commit that adds the latch sampler's layout. The two offset rows ran on the extracted latch sampler in that later run. The top cell has no layout yet, so the other benches run on its schematic with the schematics of its cells. The output figures of the pattern bench were the same at bit 16 and bit 26 to the digits shown.

.. list-table::
   :header-rows: 1

   * - Corner
     - correct_bits (of 32)
     - supply_ua (uA)
     - output_minus_mv and output_plus_mv (mV)
     - common_mode_minus_v and common_mode_plus_v (V)
   * - tt
     - 32
     - 0.0432
     - 63.7
     - 1.407
   * - ss_cold
     - 32
     - 0.0311
     - 50.6
     - 1.561
   * - ss_hot
     - 32
     - 0.0316
     - 34.5
     - 1.560
   * - ff_cold
     - 32
     - 0.0549
     - 113.6
     - 1.216
   * - ff_hot
     - 32
     - 0.0553
     - 78.4
     - 1.214
   * - sf
     - 32
     - 0.0432
     - 63.9
     - 1.406
   * - fs
     - 32
     - 0.0432
     - 63.5
     - 1.407

All 30 Monte Carlo samples at tt gave 32 correct bits (row ``pattern_mismatch``). The ripple bench gave 32 correct bits at every corner for a 20 mV ripple at the phases 0, 0.25, 0.5 and 0.75 (row ``ripple_20mv``), and at tt for a 100 mV ripple at the phases 0 and 0.5 (row ``ripple_100mv``). Before this run, ``signoff sim signoff/integrating_sampler.toml pattern --schematic --corner tt --at vid=-0.006`` printed 0 correct bits, as it must with the input inverted.

.. list-table::
   :header-rows: 1

   * - Corner
     - offset_mv at 1.1 V (mV)
     - offset_mv at 1.6 V (mV)
     - hysteresis_mv at 1.1 V (mV)
     - hysteresis_mv at 1.6 V (mV)
   * - tt
     - 0.00
     - -0.10
     - 0.02
     - 0.02
   * - ss_cold
     - 0.02
     - -0.07
     - 0.10
     - 0.00
   * - ss_hot
     - 0.00
     - -0.07
     - 0.46
     - 0.20
   * - ff_cold
     - 0.02
     - -0.07
     - 0.00
     - 0.00
   * - ff_hot
     - 0.00
     - -0.12
     - 0.02
     - 0.00
   * - sf
     - 0.00
     - -0.10
     - 0.02
     - 0.02
   * - fs
     - 0.00
     - -0.10
     - 0.02
     - 0.02

The table gives the extracted latch sampler without mismatch (row ``sampler_systematic_offset``, within 5 mV). The offset search resolves to about 0.025 mV. Over 30 samples at tt the offset was 1.64 mV sigma at 1.1 V, from -3.52 mV to 4.05 mV, and 2.00 mV sigma at 1.6 V, from -4.91 mV to 3.44 mV (row ``sampler_offset``, at most 5 mV). No sample showed more than 0.05 mV of hysteresis. The goal ``sampler_offset_to_prediction``, the worse sigma over the sizing code's 2.06 mV, was 0.970. With 100 samples, ``signoff sim signoff/integrating_sampler.toml offset --corner tt --samples 100`` on the extracted netlist gave 1.69 mV at 1.1 V, from -4.25 mV to 4.05 mV, and 2.09 mV at 1.6 V, from -5.05 mV to 4.81 mV, within 2 % of the prediction.

On the schematic, ``signoff sim signoff/integrating_sampler.toml offset --schematic --samples 30`` with the same bench gave 2.10 mV and 2.94 mV sigma over the 30 samples and an offset within 0.05 mV at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - rejection_db, 1 cycle (dB)
     - rejection_db, 4 cycles (dB)
   * - tt
     - 41.8
     - 53.9
   * - ss_hot
     - 47.1
     - 59.2
   * - ff_cold
     - 36.8
     - 48.8

Run time
--------

The sign-off run whose offset figures are given above took 3 min 43 s on the eight cores of the development machine, 27.6 minutes of processor time, before the two faults of ``signoff/integrating_sampler.toml`` were added.

On two cores, in ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` in a fresh clone at commit 3c1fda0, which adds the integrator, the sign-off took 757 s, of which the spec check took 558 s and the faults check 198 s for three faults. By the elapsed times in the ngspice logs, a ``pattern`` run took 5.25 s on average (9.82 s at most), a ``ripple`` run 4.65 s (7.10 s at most), a ``sine`` run 1.70 s and an ``offset`` run on the extracted latch sampler 10.11 s (17.10 s at most), two runs at a time. The whole of ``.ci/run`` took 20.3 minutes: 42 s to set up, 50 s to build, 120 s for pytest, 4 s for the guard ring check, 5 s for the balance check with its extractions, 757 s for this sign-off and 194 s for the primitives' sign-off.

A largest step of 1 ns in the ``offset`` bench would halve its run time, but it moved the thresholds of three Monte Carlo samples by 0.4 mV to 0.8 mV against 200 ps, so the bench keeps 200 ps. Against 100 ps those samples moved by 0.05 mV at most.

Layout
------

The integrator, the latch sampler, its StrongARM core and the logic cells pass DRC, LVS with device sizes, extraction, the LEF check and the guard ring check in ``signoff run signoff/integrating_sampler.toml``. The block cells are drawn by code, ``python -m habitgrid.blocks.strongarm``, ``python -m habitgrid.blocks.latch_sampler`` and ``python -m habitgrid.blocks.integrator``, from ``sizes/integrating_sampler.toml``.

.. image:: images/strongarm.png
   :alt: strongarm layout, the nfet section below and the pfet row in its n-well above

The StrongARM core is one mirror-symmetric cell. The input pair is a cross-quad in the middle of the nfet section, the cross-coupled nfets stand at the outer ends of its lower row and the tail above its upper row. The pfets are in one row in their n-well above. The nets of one half are routed as the mirror image of the other's, and the three track pairs that cross the axis change sides in crossovers on the axis.

.. image:: images/latch_sampler.png
   :alt: latch_sampler layout, the StrongARM core between two columns of logic cells

The latch sampler places the core between two columns of logic cells. The right column holds ``sense_p``, the NOR gate ``hold_reset`` upside down and the output inverter, and the left column holds ``sense_n`` and ``hold_set``, the mirror images of the first two. Each sense inverter sits beside the core output that drives it, and OUTP and OUTN run on met3 as mirror images, as do set and reset up to the NOR gates. state crosses over the core on met4 and state_n on met3. The cells of a column abut, so that neighbours share one merged VDD or VSS strap. The VSS straps are bridged on met1 to the core's outer p-tap ring, and each n-well of a column reaches the core's n-tap ring through a met2 jumper over that ring.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - INP, INN
     - met3
     - bottom edge
   * - CLK
     - met3
     - left edge
   * - DOUT
     - met3
     - top edge
   * - VSS
     - met1
     - the core's bottom strap, on the bottom edge
   * - VDD
     - met1
     - lower strap of the core's n-tap ring

.. image:: images/integrator.png
   :alt: integrator layout, the two capacitors at the upper left, the reset switches and the input pair to their right, the tail mirror along the bottom

The integrator is assembled from the library's signed-off cells, placed as laygo2 virtual instances with their origins on the placement grid. The two ``integration_capacitor`` cells stand side by side at the upper left, the left one mirrored, so that their bottom plate tabs face each other across a 2.15 um gap. The ``reset_switches`` cell stands to their right with ``input_pair`` above it. The tail mirror, a cascode mirror of the integrator's own sizes drawn by the library's generator and mirrored so that its pins face right, runs along the bottom under both. It is 107.5 um long, because its ten fingers are 10 um long, and it sets the width of the cell.

Each top plate leaves into the gap on a met4 stub, and OUTP and OUTN run down the gap as mirror images to a channel of met3 tracks between the tail mirror and the cells above it. From the bottom the channel holds RSTN, VDD, a VSS shield, OUTP, OUTN and a second VSS shield, so each output has the other output on one side and VSS on the other, and neither RSTN nor VDD lies beside an output. The bottom plates are joined by a VSS strip under them, which is landed on the p-tap ring of the switches left of their VDD landing, and every other met3 keeps 1.2 um from the plates and the strip, as the kit's capm.2b rule asks. The switches' ring is bridged on met1 down to the tail mirror's ring, where both shields land, and up to the pair's. The source bus of the switches joins their n-tap ring with a via1 where it crosses the ring.

Block wiring runs on horizontal met3 tracks and vertical met4 columns 1 um apart, the columns on a grid 0.25 um inside the left edge of the switches and the pair. Each column lands on a cell's met2 bus with a via2 and a via3, away from the pins where the bus is free. The output columns land on the drains of the switches and of the pair, RSTN lands on both switch gates at their pins, left of the drain buses, the tail node runs straight down from the pair's source bus to the mirror's output bus beside the switches, and INP and INN rise from the pair's gate buses to the top edge. INN's column reaches down to the GP bus, so that each input column crosses both drain buses and the other gate bus. IBIAS joins the mirror's input and cascode gate pins on met3 at the right edge. RSTN crosses OUTP and OUTN alike, once each in the channel and once each over the switches' gate buses, which ``tests/test_integrator.py`` checks by the crossing area.

A few pieces leave the rule of horizontal met3 and vertical met4. The plate stubs are short horizontal met4, the IBIAS wire between the two mirror pins is vertical met3, and the VSS strip is a wide met3 rectangle under the plates. The VSS rings are joined by two met1 bridges, a 4 um wide one across the channel to the tail mirror and one between the switches and the pair.

The fault ``guard_ring_removed`` of ``signoff/integrating_sampler.toml`` takes the tap, implant and contacts of the pair's substrate ring out of the integrator in a copy and leaves its straps. DRC and LVS pass on that copy, because the other rings tie the substrate, and the guard ring check must fail it.

For the switches to see the same neighbours on both outputs, the ``switch_array`` primitive now orders the buses of a shared-source pair D0, G0, S, G1, D1 from the bottom, each drain beside its own gate only. With the former order G0, G1, D0, D1, S the extracted integrator had 1.57 fF from RSTN to OUTP and 0.59 fF to OUTN, which at a 1.8 V edge on 1.2 pF is 1.5 mV of differential step at the outputs.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - INP, INN
     - met4
     - top edge, 4 um apart above the pair
   * - IBIAS
     - met3
     - right edge, beside the tail mirror's pins
   * - RSTN, VDD, VSS, OUTP, OUTN, VSS
     - met3
     - right edge, the channel's tracks from the bottom, 1 um apart

.. list-table::
   :header-rows: 1

   * - Cell
     - Width by height (um)
     - Area (um2)
   * - ``integrator``
     - 107.97 by 50.175
     - 5417.4
   * - ``latch_sampler``
     - 43.68 by 28.955
     - 1264.8
   * - ``strongarm``
     - 23.36 by 25.49
     - 595.4
   * - ``inverter``
     - 9.30 by 9.295
     - 86.4
   * - ``sense_inverter``
     - 9.30 by 8.715
     - 81.0
   * - ``nor2``
     - 10.16 by 10.945
     - 111.2
   * - ``delay_inverter``
     - 19.68 by 8.715
     - 171.5

The extracted wiring capacitance of the balanced nets of the latch, from ``make balance``, which checks each pair within 0.3 fF:

.. list-table::
   :header-rows: 1

   * - Cell
     - P (fF)
     - Q (fF)
     - OUTP (fF)
     - OUTN (fF)
   * - ``strongarm``
     - 8.759
     - 8.727
     - 15.668
     - 15.683
   * - ``latch_sampler``
     - 8.849
     - 8.815
     - 18.435
     - 18.449

The integrator's outputs are checked within 2 fF of total wiring capacitance and within 0.3 fF of capacitance to RSTN, and its inputs within 5 %. The totals below, from ``make balance`` in the CI run at commit 3c1fda0 described under Run time, include the capacitance that Magic gives the top plate over the bottom plate, about 50 fF on each output.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring capacitance (fF)
     - Of it to RSTN (fF)
   * - OUTP
     - 80.441
     - 1.373
   * - OUTN
     - 80.518
     - 1.238
   * - INP
     - 14.393
     - 0.002
   * - INN
     - 14.459
     - 0

The switch cell's gate bars and drain columns are not mirror images, and its drain buses differ in length, so RSTN reaches OUTP by 0.14 fF more than OUTN, of which the cell alone gives 0.08 fF. The limit of 0.3 fF is 0.45 mV of step at the outputs when RSTN rises at the start of each integration, which is 0.08 mV at the input at ss_hot, where the integrator's gain is lowest.

The extracted integrator was run in the decks of ``signoff sim signoff/integrating_sampler.toml pattern`` on the change that adds it, with its subckt replaced by the netlist of ``signoff extract`` and the other cells left as schematics, in ngspice outside CI. Every corner counted 32 bits. The output at the decision is 6 % to 7 % below the schematic's, most of it because Magic gives each capacitor cell about 50 fF from top plate to bottom plate and 3.5 fF to the substrate besides the device, and the common mode is 10 mV to 35 mV higher, 1.572 V at most at ss_cold, which the 1.6 V point of the offset rows still covers. The plus bit reads 0.3 mV more than the minus bit at every corner, which is the RSTN step and the other imbalances of the outputs together, 0.01 mV to 0.03 mV at the input.

.. list-table::
   :header-rows: 1

   * - Corner
     - correct_bits (of 32)
     - Output, schematic (mV)
     - Output, minus bit (mV)
     - Output, plus bit (mV)
     - Common mode, schematic (V)
     - Common mode (V)
     - supply_ua (uA)
   * - tt
     - 32
     - 63.7
     - 59.4
     - 59.7
     - 1.407
     - 1.427
     - 0.0434
   * - ss_cold
     - 32
     - 50.6
     - 47.4
     - 47.7
     - 1.561
     - 1.572
     - 0.0313
   * - ss_hot
     - 32
     - 34.5
     - 32.3
     - 32.6
     - 1.560
     - 1.571
     - 0.0318
   * - ff_cold
     - 32
     - 113.6
     - 105.4
     - 105.7
     - 1.216
     - 1.251
     - 0.0551
   * - ff_hot
     - 32
     - 78.4
     - 72.6
     - 72.9
     - 1.214
     - 1.249
     - 0.0555
   * - sf
     - 32
     - 63.9
     - 59.6
     - 59.9
     - 1.406
     - 1.427
     - 0.0434
   * - fs
     - 32
     - 63.5
     - 59.2
     - 59.5
     - 1.407
     - 1.428
     - 0.0433

Each device's share of the offset sigma on the extracted latch sampler at tt was found by ``make shares``, which runs ``python -m habitgrid.sizing.extracted_offset`` on the netlist of ``signoff extract``. A 10 mV step in series with one gate at a time moves the threshold, which a bisection on OUTP finds 19 ns into the evaluation, and the share is that sensitivity times the device's threshold sigma. A device that moved the threshold by less than the search step of 0.01 mV is counted at that step.

.. list-table::
   :header-rows: 1

   * - Devices
     - Share each at 1.1 V (mV)
     - Share each at 1.6 V (mV)
   * - input pair, four fingers a side
     - 0.84
     - 0.84
   * - cross-coupled nfets
     - 0.27
     - 0.73
   * - output precharge pfets
     - 0.02 to 0.03
     - 0.08
   * - P and Q precharge pfets
     - 0.02
     - 0.02 to 0.04
   * - cross-coupled pfets
     - 0.02
     - 0.03 to 0.04
   * - tail
     - 0.006
     - 0.006 at most
   * - each device of the sense inverters, NOR gates and output inverter
     - 0.016 at most
     - 0.016 at most
   * - all, root sum of squares
     - 1.73
     - 1.97

The sum of the shares agrees with the 30 locked samples of the extracted netlist (1.64 mV and 2.00 mV) within 6 %, and with the sizing code's prediction from the schematic (1.70 mV and 2.06 mV) within 5 %.

The extracted latch sampler decides later than its schematic. At ss_hot and a 1.6 V common mode the falling StrongARM output crosses 0.9 V 9.2 ns after the clock starts to rise for a 34.5 mV input and 11.7 ns for 6 mV, and DOUT follows at 14.0 ns to 15.2 ns and 16.2 ns to 17.6 ns. The schematic's pattern bench gave a decision at 6.6 ns to 7.7 ns there and the start of the reset at 17.2 ns, so the margin is to be checked again on the extracted top cell.

Not run
-------

The top cell has no layout, so its DRC, LVS, extraction and LEF, the ``area`` row and the pattern, ripple and supply rows after extraction are still to run, and ``signoff/pending`` lists those three binding rows as met on the schematic only. The extracted integrator has run in those benches only in the copies of the decks described under Layout, outside CI. The faults ``halved_input_w`` and ``halved_input_w_ripple`` are not planted yet. No row bounds the hysteresis or the decision time, and the antenna and density rules are not checked.
