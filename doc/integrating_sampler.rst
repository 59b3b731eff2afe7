Integrating sampler
===================

The integrating sampler decides each bit of the receiver's baseband. It integrates the differential input over the low half of each bit clock on two capacitors and decides the sign of the result at the rising edge of CLK with a StrongARM latch. DOUT holds that decision until the next rising edge, and it is high when INP was above INN. The block runs from 1.8 V and draws a few tens of nanoamperes, the bias current included.

This is a first draft. The StrongARM core and the logic cells are drawn, the rest of the block is not, and every figure of the rows was simulated on the schematics.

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

The measured common mode is 19 mV to 29 mV higher than predicted, because the integration starts above VDD. The sizing code also predicts a latch offset of 1.70 mV sigma at a common mode of 1.1 V and 2.06 mV at 1.6 V, against 2.10 mV and 2.94 mV measured over the 30 locked samples. The 30-sample figure at 1.6 V moved between 2.1 mV and 3.0 mV when nothing but the order of the random draws changed, so it carries a sampling spread of about a third.

Benches
-------

The benches are in ``benches/`` and run under ``signoff sim signoff/integrating_sampler.toml``, which supplies the models, corners, seeds and cells. ``pattern.sp`` and ``ripple.sp`` are generated by ``python -m habitgrid.benches``, which holds the pattern.

Every bench draws IBIAS from the VDD node, so it counts in the supply current, and drives CLK as VDD times a clock of 0 and 1, so the clock follows a rippled supply. The clock edges are written out as PWL points, which give the breakpoints. ngspice's pulse source can drop the end of an edge that starts on a whole period, and with a step of 1 us the integrator outputs then start a bit 0.1 V high. The transients use the gear method, because the trapezoidal rule leaves the supply current ringing after each edge.

The pattern bench applies 32 bits of plus and minus 6 mV with 16 of each sign, single bits, runs of two and runs of eight, changing at the bit boundaries. DOUT is read a quarter bit after each rising edge, so the count is printed whatever the circuit does. The supply current is averaged over the 32 whole periods after the first falling edge. The operating point leaves the StrongARM balanced with CLK high, and it draws 1.2 uA to 13 uA, depending on the corner, until the first falling edge, which the average leaves out. The differential output and its common mode are printed at the decision of bit 16, a minus bit after eight plus bits, and of bit 26, a plus bit after eight minus bits.

The ripple bench is the pattern bench with a square wave on VDD at the bit rate, high while CLK is high at ripple_phase 0 and later by ripple_phase of a bit otherwise.

The offset bench clocks ``latch_sampler`` alone with five rising edges 60 ns apart. A sampler whose load depends on its state has a threshold that depends on its last decision, as the first schematic with a NAND set-reset latch on the StrongARM outputs had (9 mV to 20 mV). The bench therefore sets the latch high, then low, tries the input called upper, sets it high and tries the input called lower. One bisection finds the input that lifts DOUT from a low decision and another the input that drops it from a high one, both within plus and minus 100 mV, in 12 steps that share their 14 transients. offset_mv is the mean of the two thresholds and hysteresis_mv half their distance. The run prints an error and no figure when an end of the range or a setting edge does not decide as expected. A Monte Carlo sample keeps its mismatch through the ``alterparam`` and ``reset`` of the search.

The sine bench integrates a sinusoid of amplitude vsin with ``cycles`` whole periods between 20 ns after the falling edge and the rising edge, in one copy of the block, and a DC input of the same amplitude in a second copy. rejection_db is 20 log10 of the ratio of their differential outputs at the rising edge.

``tests/test_sampler_benches.py`` checks the benches themselves. With a stand-in block whose DOUT never leaves VSS or VDD, the pattern bench counts the bits of that level in an unbalanced pattern. With the input inverted the real block must count none. A latch sampler with three StrongARM input fingers on INP against two on INN must give an offset of minus n UT ln 1.5 for n from 1.2 to 1.6, and it gave -13.4 mV at 1.6 V. A latch sampler whose DOUT never moves must make the offset search fail without a figure. The tests also compare the committed pattern and ripple decks with the generator and check the ripple's phase.

Results
-------

Every row was run on the schematics at the corners that it names, and the rows with samples over 30 samples at tt, in ``signoff run signoff/integrating_sampler.toml`` on the development machine, with the sources of the commit that adds this section. No row was run on an extracted netlist, because the integrator, the latch sampler and the top cell have no layout yet. The output figures of the pattern bench were the same at bit 16 and bit 26 to the digits shown.

.. list-table::
   :header-rows: 1

   * - Corner
     - correct_bits (of 32)
     - supply_ua (uA)
     - output_mv (mV)
     - output_cm_v (V)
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
     - -0.02
     - -0.02
     - 0.00
     - 0.00
   * - ss_cold
     - -0.05
     - 0.00
     - 0.02
     - 0.02
   * - ss_hot
     - -0.10
     - -0.20
     - 0.07
     - 0.22
   * - ff_cold
     - -0.02
     - -0.02
     - 0.00
     - 0.00
   * - ff_hot
     - -0.02
     - -0.02
     - 0.00
     - 0.00
   * - sf
     - -0.02
     - 0.00
     - 0.00
     - 0.02
   * - fs
     - -0.02
     - -0.02
     - 0.00
     - 0.00

The offset search resolves to about 0.025 mV. Over 30 samples at tt the offset was 2.10 mV sigma at 1.1 V, from -4.27 mV to 4.08 mV, and 2.94 mV sigma at 1.6 V, from -6.67 mV to 5.54 mV (row ``sampler_offset``, at most 5 mV). No sample showed more than 0.025 mV of hysteresis.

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

That sign-off run took 5 min 46 s on the eight cores of the development machine, 20.5 minutes of processor time, of which the spec check took 344 s. By the elapsed times in the ngspice logs, a ``pattern`` run took 10.4 s on average (17.4 s at most), a ``ripple`` run 19.4 s (24.9 s at most) and a ``sine`` run 3.5 s, with eight runs at a time. The ``offset`` decks do not print an elapsed time.

On two cores, in ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` in a fresh clone at commit 704f325, the same sign-off took 584 s, of which the spec check took 582 s. There a ``pattern`` run took 6.45 s on average (9.28 s at most), a ``ripple`` run 6.70 s (8.38 s at most) and a ``sine`` run 2.41 s, which leaves about 9.6 s for each of the 74 ``offset`` runs out of the check's processor time.

Layout so far
-------------

The StrongARM core and the logic cells are drawn and pass DRC, LVS, extraction, the LEF check and the guard ring check in the same run. The core is one mirror-symmetric cell of 23.36 um by 25.49 um (595.4 um2). Its extracted wiring capacitance is 8.759 fF on P against 8.727 fF on Q, and 15.668 fF on OUTP against 15.683 fF on OUTN, which ``make balance`` checks within 0.3 fF.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
   * - ``strongarm``
     - 595.5
   * - ``inverter``
     - 86.4
   * - ``sense_inverter``
     - 81.0
   * - ``nor2``
     - 111.2
   * - ``delay_inverter``
     - 171.5

Not run
-------

The integrator, the latch sampler and the top cell have no layout, so their DRC, LVS, extraction and LEF, the ``area`` row and every row after extraction are still to run, and ``signoff/pending`` lists the five binding rows as met on the schematic only. The offset rows have not been run with the extracted ``strongarm``. The faults ``halved_input_w`` and ``halved_input_w_ripple`` are not planted yet.
