Design review
=============

This table keeps every finding on the design, its severity, the fix or the reason for none, and the test or run that covers it. Findings 1 to 9 come from the first review of the plan, the two cases of the second review of the plan follow, then the findings made while the primitives were built, then those of a review of the finished primitive library by a reviewer who had no part in it, the findings 10 to 19 of the review of the block layout stage and the audit of the signed-off library, the findings S1 to S5 made while the integrating sampler was sized, B1 to B3 made while the latch sampler was drawn, the review R1 to R3 of the sampler's departures from the plan, findings 20 to 24 of the review of the assembly plan, I1 to I5, made while the integrator was drawn, the review V1 to V10 of the integrator's layout, the review T1 to T5 of the top cell, findings 29 to 32 of the review of the landed integrator, the review A1 to A9 of the repairs, the findings W1 to W3 made while the views of the integrating sampler were built, and last the review D1 to D12 of those views. A row marked *not built yet* names a part that does not exist in the repository, and its item stands in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 1
     - An input pair of 8 um2 per device gives a pair sigma of about 1.8 mV against the 1.5 mV ``pair_offset`` limit, because the sigma of one device had been used for the pair.
     - blocker
     - ``habitgrid.sizing.mismatch`` reads the kit's mismatch constant and size factor and includes the sqrt(2) of a pair. The size factor of a 2 um finger is 1.11, so the pair is drawn at 4 fingers of 2 um by 3.5 um (28 um2 per device, 0.99 mV predicted).
     - ``pair`` bench in ``signoff/primitives.toml`` over 30 samples after extraction; ``tests/test_benches.py`` compares the prediction with a 30-sample ngspice Monte Carlo within 15 %.
     - built
   * - 2
     - The StrongARM offset budget does not close when only the input pair is counted.
     - serious
     - Input pair of 10 um2 or more, every latch device's share summed by the sizing code.
     - ``offset`` bench at 1.1 V and 1.6 V; ``habitgrid.sizing.integrating_sampler`` sums each pair's share from a threshold step of one device in ngspice (1.70 mV at 1.1 V, 2.06 mV at 1.6 V); ``tests/test_sampler_sizing.py`` compares the prediction with 30 Monte Carlo samples. After extraction the 30 locked samples read 1.64 mV and 2.00 mV (100 samples 1.69 mV and 2.09 mV), and the goal ``sampler_offset_to_prediction`` in ``signoff/integrating_sampler.toml`` holds the worst of them within 20 % of 2.06 mV. ``habitgrid.sizing.extracted_offset`` gives each device's share on the extracted ``latch_sampler`` (1.73 mV and 1.97 mV in all).
     - built; met after extraction
   * - 3
     - The sampler common mode leaves the range of the offset bench over the MIM and bias corners.
     - serious
     - The offset bench points are 1.1 V and 1.6 V, and the sizing code prints the common mode at each corner.
     - ``offset`` bench at both points; the sizing prints the common mode per corner (1.19 V to 1.54 V with the 1.2 pF capacitor).
     - built on the schematic
   * - 4
     - The ROM reads the old row while the address settles at the rising edge.
     - blocker
     - Address registered at the falling edge of CLK, wordline drivers gated by the evaluate pulse.
     - ``read`` bench with each row followed by its complement row.
     - not built yet
   * - 5
     - The guard ring check passes a device whose own ring is removed inside an outer ring, passes a cell with no device, and lets li1 and met1 straps bridge a cut in the tap.
     - serious
     - ``habitgrid.checks.rings`` judges closure on the tap layer alone and fails when the innermost closed ring of the device's own body tap is more than 5 um from its diffusion or holds another ring of that tap, when the top cell is missing, when no device is found, when the device count differs from the schematic, and when the file cannot be read.
     - ``tests/test_rings.py`` on the GDS cases drawn by ``tests/cases/make_ring_cases.py`` (nested rings with the inner one missing, a one-grid cut bridged by straps, an empty cell, a count mismatch, a garbled file, a ring at 5.000 um and at 5.005 um, a bare device beside a ringed one inside a block ring); ``make rings`` on every primitive.
     - built
   * - 6
     - The halved input width fault could not be planted as written.
     - serious
     - The patch halves the fingers of one half in the pair generator and in the netlist writer, and DOUT is read at fixed times.
     - signoff faults check.
     - not built yet
   * - 7
     - A fault entry runs only the row that it names, so ``ripple_20mv`` was never tried.
     - minor
     - A second entry, ``halved_input_w_ripple``.
     - signoff faults check.
     - not built yet
   * - 8
     - The CI time budget does not close with ngspice's default maximum step and model loading.
     - serious
     - Every bench sets its own step, and the seconds per run are measured on two cores in each issue.
     - ``.ci/run`` under ``taskset -c 0,1``, stage times in ``doc/primitives.rst``.
     - built for the primitives
   * - 9
     - The signal at ss_hot is 35 mV at 6 mV input, not 42 mV.
     - minor
     - Table corrected, sampler offset target of 3.5 mV.
     - ``pattern`` bench at ss_hot; the sizing predicts 33.0 mV at ss_hot and 62.7 mV at tt.
     - built on the schematic

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 1
     - A signed mirror ratio error lets a mirror whose output is far too low pass the ``max = 2.0`` row, and lost headroom always lowers the current.
     - serious
     - The ``mirror`` bench prints the magnitude, ``100 * abs(Iout / (4 Iref) - 1)``.
     - ``tests/test_benches.py`` runs the bench on a mirror whose output is 3 % low and expects more than 2.0 (it prints 2.68); the fault ``mirror_output_low`` in ``signoff/primitives.toml`` drops one output finger and must fail ``spec:mirror_ratio``.
     - fixed
   * - 2
     - ``swing_to_offset`` divides the whole bitline swing by the offset, although the amplifier compares the bitline with a reference that sits between a held and a discharged bitline.
     - serious
     - The ``sense`` bench will take as swing the smaller of held bitline minus reference and reference minus discharged bitline, both at sense enable, and keep the limit of 3.
     - ``sense`` bench over 30 samples.
     - not built yet, listed as ``roadmap:mask_rom:sense_swing``

Found while the primitives were built
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - P1
     - The kit draws one threshold shift per device instance and scales it by 1/sqrt(l w mult), and it never sees ``m``, so a schematic group of 4 fingers written with ``m=4`` alone gets the spread of one finger (2.15 mV for the input pair).
     - serious
     - The schematic writer gives every device group ``mult`` equal to ``m``. The extracted netlist has one instance per finger, each with its own draw.
     - ``tests/test_benches.py`` Monte Carlo; ``pair`` bench on the schematic and after extraction.
     - fixed
   * - P2
     - A common-centroid pair in one row cannot give both halves the same neighbours, because only one half can sit at the two ends.
     - minor
     - The common-centroid pair is drawn in two rows, the upper one with the halves exchanged, so both centroids coincide in x and y and each half has a dummy, its own half and the other half as neighbours.
     - ``tests/test_primitives.py`` neighbour and centroid tests.
     - fixed
   * - P3
     - The upper row of a two-row cell was shifted in 5 nm steps to clear the met1 risers and left the placement grid.
     - minor
     - The shift is searched in steps of the contacted poly pitch.
     - ``tests/test_tech.py`` placement grid test.
     - fixed
   * - P4
     - An unknown device name ended in a bare ``KeyError``, and a port label with no pin shape under it gave a LEF pin without a rectangle.
     - minor
     - Both raise an error naming the parameter or the port.
     - ``tests/test_tech.py``, ``tests/test_primitives.py``.
     - fixed
   * - P5
     - The 30 fixed seeds of the locked ``pair_offset`` row read about 1.3 times the predicted sigma on the schematic (seeds 31 to 90 read 0.97 to 0.99 times), so a pair sized exactly to the limit would fail.
     - minor
     - The pair is sized to 1.0 mV, which leaves the 1.5 mV limit met with these seeds.
     - ``pair`` bench, 30 samples.
     - no change needed

Review of the primitive library
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - L1
     - ``.ci/run`` called its stage function from ``||``, where ``set -e`` is off, so a failing ``make test`` ended in exit 0.
     - blocker
     - The stage function keeps the status of its command and returns it.
     - ``tests/test_ci.py`` runs ``.ci/run`` with a stub ``make`` that fails one stage, and the fault ``ci_stage_status_lost`` in ``signoff/primitives.toml`` plants the old stage function, which must fail it.
     - fixed
   * - L2
     - The guard ring check passed a device without a ring of its own when a block ring ran within 5 um of it on one side (1 um below, 30 um on the other sides).
     - serious
     - The innermost ring around a device must hold no other ring of the same tap. Requiring 5 um on every side was not taken, because a row of islands in one ring puts the far side of an end island beyond 5 um.
     - ``tests/test_rings.py`` cases ``rings_block_bare`` (the rings touch and merge) and ``rings_block_bare_apart``, and ``rings_block_good``.
     - fixed
   * - L3
     - Dummies on islands of their own leave the end fingers of a row next to a diffusion edge, so a mirror whose output units sit at both ends of the row would shift its ratio through diffusion stress, which the extracted netlist cannot show.
     - serious
     - Mirror rows carry their dummies on the same diffusion at the finger pitch, gated from the bottom bar. Pairs, MOS rows, switch arrays and cascode rows keep separate dummy islands, because their end columns carry signals and a dummy's gate, source and drain stay on the body rail.
     - ``tests/test_primitives.py`` dummy tests on the GDS; no simulation shows the stress effect.
     - fixed for mirror rows, and under finding 15 for even MOS rows and pair rows that end on the source
   * - L4
     - The interdigitated pair (PPNN) has its half centroids two finger pitches apart, 7.56 um in the input pair as it was drawn.
     - minor
     - The input pair is drawn common-centroid in two rows. The interdigitated arrangement stays as it is and the manual states its centroid offset.
     - ``tests/test_primitives.py`` centroid test.
     - fixed for the input pair
   * - L5
     - The pair's routing is not mirrored: the GP bar is on top with its pad on the right, the GN bar at the bottom with its pad on the left, and the DP and DN buses sit at different heights in the band, so the gate and drain capacitances of the halves differ.
     - minor
     - In the common-centroid pair the upper row takes its gates from the other sides, so each half has one bar toward the band and one toward the ring. In ``input_pair`` the extracted drain wiring then agrees within 4 % (DP to GP 2.93 fF, DN to GN 2.81 fF, both 0.66 fF to VSS), while the gate wiring to VSS is 6.25 fF on GP and 8.31 fF on GN. Mirror-symmetric routing would need a gate contact on every finger and gates routed in metal, because both gates of a single-poly pair cannot share one side of a row. The interdigitated pair is unchanged.
     - ``signoff extract signoff/primitives.toml input_pair``
     - fixed for the common-centroid pairs under finding 13
   * - L6
     - The documents named ``tests/test_mismatch.py`` for the Monte Carlo comparison, which is in ``tests/test_benches.py``.
     - minor
     - Corrected.
     - this document and ``doc/primitives.rst``
     - fixed
   * - L7
     - A length of 25 um was accepted although the kit's model bins end at 20 um.
     - minor
     - Lengths over 20 um and finger widths over 100 um raise ``ParameterError``.
     - ``tests/test_tech.py`` maximum tests.
     - fixed

Review of the block layout stage and audit of the library
---------------------------------------------------------

The numbers follow those of the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 10
     - The StrongARM's cross-coupled nfets cannot be drawn with the pair primitive, because their sources are the separate nodes P and Q.
     - blocker
     - ``habitgrid.blocks.strongarm`` draws the core as one mirror-symmetric cell, the cross-coupled nfets on separate sources, the input pair common-centroid.
     - LVS of ``strongarm`` and ``latch_sampler`` with device sizes in ``signoff run signoff/integrating_sampler.toml``; ``tests/test_strongarm.py`` mirror test, with a half shifted by one grid step that must fail.
     - fixed
   * - 11
     - A layout imbalance of 1 fF on P or Q gives 12 mV to 23 mV of offset and is invisible to a sigma over samples.
     - serious
     - Mirrored routing; the nets change sides in three crossovers on the axis, because a net crossing the axis meets its own mirror image there. ``habitgrid.checks.balance`` fails when P and Q, or OUTP and OUTN, differ by more than 0.3 fF after ``signoff extract``.
     - ``make balance``: in ``strongarm`` P 8.759 fF against Q 8.727 fF and OUTP 15.668 fF against OUTN 15.683 fF, in ``latch_sampler`` P 8.849 fF against Q 8.815 fF and OUTP 18.435 fF against OUTN 18.449 fF; ``tests/test_balance.py``, which also compares a net's total with an ngspice AC probe of the same capacitors; ``tests/test_latch_sampler.py``, whose mirror test of the sense inverters and their wiring fails with the OUTP wire moved by one grid step, and with the right column moved by one grid step in the fault ``latch_sampler_column_shifted``. The ``sampler_systematic_offset`` row after extraction is within 0.13 mV at every corner.
     - fixed
   * - 12
     - The cascode mirror misses any matching figure: 30 Monte Carlo samples of the extracted 1:4 mirror at 20 nA gave 5.7 % sigma, because its units were sized for weak inversion and the signed-off ``mirror_ratio`` runs without mismatch.
     - blocker
     - The locked row ``mirror_match`` judges the signed ``ratio_deviation_pct`` over 30 samples. The mirror units are sized from gm/ID in the device tables times the threshold sigma of a finger, to a 1.2 % prediction: 3 um by 10 um for ``cascode_mirror``, 1.17 % predicted. The output compliance is printed per corner.
     - ``mirror`` bench, 30 samples after extraction (0.957 %); ``tests/test_benches.py`` Monte Carlo of 300 copies against the prediction within 15 %, and of 30 copies within 20 %, which fails (1.49 % against 1.17 %) and is kept as a listed failure.
     - fixed
   * - 13
     - The pair's gate wiring was unbalanced because the VSS bus ran 0.2 um beside GN for 23.4 um: 8.31 fF against 6.25 fF to VSS in ``input_pair``.
     - serious
     - The body stubs of pairs, MOS rows and switch arrays run straight to the body ring, so no body bus lies in their band. All buses of a pair run to the same end, and the upper row of a common-centroid pair has its gate pads at the other ends.
     - ``make balance``: ``habitgrid.checks.balance`` on the extracted ``input_pair`` (GP 7.045 fF, GN 7.279 fF to VSS) and ``centroid_pair_wide`` (2.750 fF, 2.781 fF), within 5 %; ``tests/test_balance.py``.
     - fixed for the common-centroid pairs; the interdigitated pairs stay unbalanced
   * - 14
     - Odd-ratio mirrors were not centred: ``OROO`` for 1:3 and ``OOROOO`` for 1:5 put the output centroid 1.71 um and 1.54 um from the reference.
     - minor
     - An odd ratio takes two reference units in the middle and twice the output units, so ``OOORROOO`` for 1:3.
     - ``tests/test_primitives.py`` centroid tests on every mirror of the sizes file and on sample mirrors of ratio 1 to 5, and a 1:3 mirror drawn the old way, which must fail.
     - fixed
   * - 15
     - The dummies of pairs and rows stood on islands of their own although the end columns were sources.
     - minor
     - Where both end columns of a MOS row or a pair row are sources, the dummies share the diffusion, the innermost on the source column, with a gate bar joined to the body columns on li1. The manual lists the rows that keep islands and why.
     - ``tests/test_primitives.py`` dummy tests on the GDS, with a case of the dummy's inner side on the drain, which must fail; LVS of every cell against schematics with the dummies on the source.
     - fixed
   * - 16
     - Two neighbouring pins could not both take a via2 in one column, because the pins sat on met2 at the left edge 0.5 um apart.
     - serious
     - The pins of neighbouring tracks alternate between two columns 0.8 um apart.
     - ``tests/test_pins.py``: ``habitgrid.checks.pins`` lands a via2 and a met3 pad on every pin of every cell and checks the spacing and enclosure rules of ``habitgrid.tech.rules``; pins 0.795 um apart, stacked pins and a narrow bus must fail.
     - fixed
   * - 17
     - ``make`` rewrote the committed schematics before the test that compares them, so a committed ``cells/input_pair.spice`` with ``mult=1`` passed CI, and signoff's ``[[rebuilt]]`` covered only ``lef/``.
     - serious
     - Every generated view is built under ``build/``; ``[[rebuilt]]`` rows compare the committed tables, sizes, schematics and abstracts with the built ones, and ``make views`` copies them after a change.
     - The faults ``committed_cell_mult_one`` and ``sizes_spaced_header`` in ``signoff/primitives.toml``, caught by ``rebuilt``; ``tests/test_netlist.py`` and ``tests/test_sizing.py`` compare the committed files with a fresh generation.
     - fixed
   * - 18
     - ``make rings`` passed having checked nothing: a sizes header written ``[ cell.NAME ]`` is valid TOML, the Makefile's sed found no cell and the loop ran zero times.
     - serious
     - The ring check takes its cells from the configuration and compares the list with the one the build's loader reads from the sizes file; an empty list or two lists that differ fail.
     - ``tests/test_rings.py``: a sizes file with a spaced header lists every cell, a list short of one cell or with one more fails, and a configuration without cells fails.
     - fixed
   * - 19
     - Three mutations of the ring check left every test passing: the subckt device count replaced by 1, the n-well subtraction for p-tap rings dropped, and M element lines ignored.
     - moderate
     - New cases: a unit subckt of two devices instantiated twice (4 devices), an nfet whose p-tap ring lies in an n-well (must fail), and schematics of M element lines.
     - ``tests/test_rings.py``; the faults ``rings_subckt_counted_once``, ``rings_ptap_in_well`` and ``rings_m_lines_ignored`` in ``signoff/primitives.toml`` plant each mutation, which the tests must catch.
     - fixed

Found while the integrating sampler was sized
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - S1
     - The low-voltage cascode tail needs a cascode bias a threshold plus about 0.1 V above VSS, and the block has no current to make it from: the only current in is the 20 nA of IBIAS, which the tail copies. A stacked-diode cascode would need about 0.55 V at the tail node, which sits at 0.32 V to 0.48 V.
     - serious
     - The tail is a self-cascode: the cascode gates sit on the mirror gate, and the cascodes have 20 times the mirror's W/L (6 um by 1 um against units of 3 um by 10 um), so the mirror fingers stay near saturation. In ngspice operating points at five corners (tt, ss and ff at -40 C and 85 C) the 1:1 copy of 20 nA stays within 0.8 % for outputs from 0.2 V to 0.9 V.
     - ``test_output_and_drop_against_a_transient`` in ``tests/test_sampler_sizing.py`` (drop within 10 % of the prediction at tt); the ``pattern`` bench at every corner.
     - built on the schematic
   * - S2
     - With a strong clocked tail the StrongARM's input pair reaches strong inversion at the 1.6 V common mode, and the cross-coupled nfets alone gave 5.7 mV of offset sigma against the 3.5 mV budget (a threshold step of 10 mV on one of them moved the offset by 14 mV).
     - serious
     - A weak tail of 0.42 um by 2 um keeps the input pair in moderate inversion while it integrates. The latch devices' share falls to 1.12 mV and the summed sigma to 2.04 mV at 1.6 V, for a decision 5 ns to 7 ns after the clock edge at 1 mV input over the corners tried (tt, ss_cold, ff_hot).
     - The sizing's threshold steps; ``offset`` bench over 30 samples at 1.1 V and 1.6 V; ``pattern`` bench.
     - built on the schematic
   * - S3
     - 30 Monte Carlo samples of seed 1 read 25 % under the StrongARM prediction at 1.6 V (1.53 mV against 2.04 mV), while 100 samples of seeds 1 and 2 read 1.85 mV and 2.12 mV.
     - minor
     - None: the prediction stands, and the test stays in as a listed failure.
     - ``test_strongarm_sigma_against_30_samples`` in ``tests/test_sampler_sizing.py``, marked as an expected failure.
     - open
   * - S4
     - The NAND set-reset latch on the StrongARM outputs loads them by its state, so the sampler's threshold moved by 9 mV to 20 mV with its last decision (the ``offset`` bench on the schematic at every corner), which no locked row catches.
     - serious
     - Each StrongARM output drives an inverter of the least widths, and a NOR set-reset latch holds the decision, so every decision starts from the same load. The hysteresis fell to under 0.5 mV at every corner.
     - ``offset`` bench, which prints ``hysteresis_mv`` from the two thresholds it finds.
     - fixed on the schematic
   * - S5
     - The 30 locked samples of ``sampler_offset`` read 2.94 mV at 1.6 V against 2.06 mV predicted. Giving the devices of any one logic cell a negligible mismatch (mult of 10\ :sup:`6`) in copies of those 30 runs changed every StrongARM draw and gave 2.11 mV, so the spread is one of sampling, not of the logic cells.
     - minor
     - None: the row is met with the locked samples, and the figure carries a sampling spread of about a third.
     - ``sampler_offset`` row; the probe runs are not committed. With the read times of B1, the schematic's 30 samples still read 2.10 mV and 2.94 mV, and the extracted netlist's, whose devices draw in another order, 1.64 mV and 2.00 mV.
     - open

Found while the latch sampler was drawn
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - B1
     - The ``offset`` bench read the decision of the lower search 15 ns after its clock edge and every other decision 40 ns after its edge. After extraction a decision near the threshold takes longer than 15 ns at ss_hot, so a slow low decision counted as high, and ``sampler_systematic_offset`` read -34.6 mV at ss_hot and 1.1 V with 35.1 mV of hysteresis.
     - serious
     - Every decision is read 40 ns to 58 ns after its edge, and the clock falls after the last edge as after the others.
     - ``sampler_systematic_offset`` after extraction, within 0.13 mV at every corner. The fault ``offset_lower_read_early`` in ``signoff/integrating_sampler.toml`` plants the old read time, which the row must catch. The hysteresis of 9 mV to 20 mV in S4 was read with the old times; how much of it they made was not measured.
     - fixed
   * - B2
     - The extracted latch sampler decides later than the schematic. At ss_hot and a 1.6 V common mode the falling StrongARM output crosses 0.9 V 9.2 ns after the clock starts to rise for the 34.5 mV that the integrator gives there (11.7 ns at 6 mV), and DOUT follows at 14.0 ns to 15.2 ns, where the schematic's pattern bench gave 6.6 ns to 7.7 ns and 9.9 ns. The integrator's reset starts 17.2 ns after the edge at ss_hot on the schematic.
     - moderate
     - None yet: the margin of 8 ns to the reset has to be checked on the extracted top cell, and the StrongARM outputs carry 15.7 fF of wiring in the core, which a shorter core could cut.
     - None yet: the ``pattern`` bench on the extracted ``integrating_sampler``. The times above come from single ngspice runs of the ``offset`` deck on the extracted netlist, which are not committed.
     - open
   * - B3
     - The guard ring check reported ``latch_sampler`` as not applicable, because its schematic instantiates the subckts of other cells, which the check did not read, and it counted an instance of an unknown subckt as no device.
     - serious
     - Given a configuration, the check reads the schematics of all its cells, and an instance of a subckt that no schematic read defines fails the cell.
     - ``make rings``, which checks ``latch_sampler``; ``tests/test_rings.py`` with a block whose unit subckt is in another file, the same block without that file, which must fail, and an unreadable library file; the fault ``rings_library_ignored`` in ``signoff/primitives.toml``.
     - fixed

Review of the sampler's departures from the plan
------------------------------------------------

The self-cascode tail and the sense inverters with the NOR latch were reviewed by a reviewer who had no part in them, by reading and short ngspice runs of the schematics on the kit's models. No Monte Carlo, extracted netlist or layout was part of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - R1
     - At ss_cold and a 1.1 V common mode, with the input 1 uV below the threshold, the StrongARM output that ends high dips to 0.67 V, under the sense inverters' switching point of 0.72 V, so set and reset are high together and DOUT pulses high for 4.3 ns before it settles low. In 32 near-threshold cases DOUT always ended on the StrongARM's decision.
     - minor
     - Not made yet: a sense inverter switching near 0.5 V, or DOUT specified valid 40 ns after the rising edge.
     - None yet: a ``latch_sampler`` bench at ss_cold and sf at the threshold from both prior states, allowing one DOUT crossing an edge.
     - open
   * - R2
     - No row bounds the hysteresis that the ``offset`` bench prints, and ``offset_mv`` is the mean of the two thresholds, so the NAND latch's 9 mV to 20 mV of hysteresis would pass both offset rows.
     - moderate
     - Not made yet: a project goal on ``hysteresis_mv`` (the locked limits cannot gain a row here).
     - None yet: a case with a NAND latch on the StrongARM outputs, which must fail it.
     - open
   * - R3
     - The ``pattern`` bench reads DOUT a quarter bit after each rising edge, so a glitch or a decision that takes tens of nanoseconds still counts as correct.
     - minor
     - Not made yet: a second read about 40 ns after each edge and a count of DOUT crossings a bit.
     - None yet.
     - open

Found sound in that review: over the input common mode from 0.3 V to 1.4 V at all seven corners with their bias scale, the tail current stays within 0.3 % of IBIAS at 0.9 V and falls 1 % only below 0.47 V to 0.62 V; the tail node sits at 0.345 V to 0.479 V and the mirror drains at 47 mV to 76 mV, matched within 1 mV; in the pattern runs set and reset were never high together and DOUT crossed at most once an edge; the supply current is 31 nA to 55 nA; without mismatch the thresholds move with the prior state by a few microvolts. The tail's own mismatch, with its mirror fingers at 2.3 to 3 thermal voltages, was not quantified.

Review of the assembly plan
---------------------------

Before the integrator and the top cell were drawn, one reviewer who had no part in the plan worked its reset delay, DOUT reads, output balance, block offset bench, views and CI budget by reading and by ngspice runs of the extracted latch sampler. Findings 20 to 22 concern the top cell and were answered with it, findings 23 and 24 with the integrator.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 20
     - With the extracted latch sampler in the schematic top, its decision at ss_hot moved from 6.4 ns after the edge to 10.2 ns at 6 mV, 12.5 ns at 1 mV and 13.4 ns at 0.5 mV, while the three-stage chain started the reset at 16.4 ns, and DOUT settled after the reset had started.
     - serious
     - The chain is sized by the sizing code from the extracted top cell: the least odd count whose reset starts 20 ns after the latest decision at every corner, which is seven stages. The pattern bench prints ``decision_ns`` and ``reset_margin_ns``.
     - Rows ``reset_margin_6mv`` and ``reset_margin_1mv`` in the sign-off run at commit 5a4b36a, least 39.5 ns and 37.9 ns, at ff_cold.
     - fixed
   * - 21
     - Both DOUT reads of the planned pattern bench fell in the CLK-high half, so a DOUT that flips at the StrongARM precharge would count 32 of 32.
     - moderate
     - A bit counts only when DOUT stays on its side of VDD/2 from 1 us after its deciding edge to 0.95 of a bit after it, in the pattern and ripple benches. That interval was taken in place of two reads after finding T3.
     - ``tests/test_sampler_benches.py``: the schematic block with DOUT inverted over the low half counts 0 on the pattern and ripple benches, and with DOUT inverted for 0.7 us after each falling edge counts 0 on the pattern bench.
     - fixed
   * - 22
     - No row ran the 1 mV pattern, and decisions near the threshold, where the block offset search ends, come later still.
     - minor
     - Rows ``pattern_1mv`` and ``reset_margin_1mv`` of the project's own, and the block offset bench prints its slowest decision, held by ``block_reset_margin`` at every corner and ``block_reset_margin_mismatch`` over the 30 samples.
     - The sign-off run at commit 5a4b36a: 32 bits at 1 mV at every corner, and a least block margin of 26.8 ns at ff_cold and 31.2 ns over the samples.
     - fixed
   * - 23
     - ``signoff run signoff/primitives.toml`` noted that the ``logic`` bench was not run, as no row read it, so the delay and leakage of the logic cells were held by nothing.
     - moderate
     - The bench prints for each cell the slower of its two delays into 5 fF and the larger of its two leakages, and a row of the project's own in ``signoff/primitives.toml`` bounds each figure at every corner. A cell on the clock path, at the least length or 0.5 um, may take 1 ns, a fifth of the time the latch leaves before the reset. A cell of 2 um or 4 um, off that path, may take 200 ns of the 1 us in which DOUT settles. A least-length cell may leak 10 nA, since at most ten of them serve a fast path, and a cell of 0.5 um or longer, which sits idle in a block, 100 pA, since a hundred of them keep within 1 % of the 1 uA supply and read current rows.
     - The twelve rows in ``signoff run signoff/primitives.toml``. ``tests/test_benches.py`` compares the printed figures with a second simulation of the drawn ``inverter_minimum``, whose rise and high-input leakage are the larger, and of ``tests/cases/bench_logic_reversed_inverter.spice``, whose fall and low-input leakage are.
     - fixed
   * - 24
     - With a fresh seed, 52817, 30 samples of the extracted latch sampler gave a ``sampler_offset`` sigma of 2.053 mV at 1.1 V and 2.478 mV at 1.6 V, so the goal ``sampler_offset_to_prediction`` read 1.203 against its bound of 1.2. The binding row holds at half its 5 mV limit.
     - minor
     - None to the goal or the circuit. A sigma from 30 samples has a standard error of about 13 %, so the band of 20 % about the prediction is about 1.5 standard errors wide and some seeds fall outside it. The goal stays with its bound, and this seed's result stands as a miss.
     - The goal in ``signoff/integrating_sampler.toml`` on the locked seeds, 0.970. Seed 52817 was run again for finding 30 and gave the same figures. It is not run in CI. Seed 40961 misses as well, finding 30.
     - open, listed miss

Found while the integrator was drawn
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - I1
     - The first integrator layout gave 1.57 fF from RSTN to OUTP and 0.59 fF to OUTN after extraction, 1.5 mV of differential step at the outputs for each 1.8 V edge. The ``switch_array`` primitive ordered its buses G0, G1, D0, D1, S, so D0 ran beside G1 and D1 beside the source.
     - serious
     - The buses of a shared-source pair run D0, G0, S, G1, D1, and RSTN lands on the gate pins at the outer column, left of the drain buses, on a column grid taken from the switches' left edge. The difference is now 0.14 fF, of which the switch cell alone gives 0.08 fF.
     - ``make balance`` holds OUTP and OUTN within 0.3 fF of each other to RSTN; ``tests/test_integrator.py`` checks that RSTN crosses both outputs by the same area and fails a case that adds one crossing.
     - fixed
   * - I2
     - A VSS track 0.3 um under the strip that joins the bottom plates broke KLayout's capm.2b_a (1.2 um from a bottom plate to other met3) and Magic's capm.11 (1.34 um from a MIM to unrelated met3), though it is on VSS.
     - moderate
     - Every met3 but the strip keeps 1.2 um from the strip and the plates, the VSS track included.
     - DRC of ``integrator`` in ``signoff run signoff/integrating_sampler.toml``.
     - fixed
   * - I3
     - The balance check failed a pair exactly on its limit, because 20 fF and 19 fF read 5.000000000000001 % apart.
     - minor
     - A difference within 1e-9 of the limit passes.
     - ``tests/test_balance.py``: 20 fF against 19 fF at 5 %, and 80 fF against 78 fF at 2 fF pass; 2.001 fF and 5.10 % fail in both orders.
     - fixed
   * - I4
     - The block cannot meet its stretch row ``area`` of 5000 um2 with these cells. The integrator alone is 5417 um2, because the tail mirror's ten 10 um fingers make it 107.5 um long, and the cells' own areas add up to about 5530 um2 (capacitors 1272 um2, tail mirror 1839 um2, input pair 339 um2, switches 129 um2, latch sampler 1265 um2, the five logic cells of the clock buffer and the reset delay 687 um2) before any space between them.
     - moderate
     - None in this layout. A tail mirror folded into two rows, or devices drawn under the plates, would change the plan's floorplan.
     - The ``area`` row on the top cell.
     - open
   * - I5
     - At ff_hot ``nand2_minimum`` leaks 6.3 nA with its inputs high, through its two parallel 0.42 um by 0.15 um pfets, and ``inverter_minimum`` 3.1 nA.
     - minor
     - None: a least-length cell is bounded at 10 nA and used only on a fast path, and the blocks' idle logic is drawn at 0.5 um or longer, where ``nand2_wide`` leaks 4.8 pA at ff_hot.
     - The leakage rows of the logic cells in ``signoff run signoff/primitives.toml``.
     - closed without change

Review of the integrator layout
-------------------------------

One reviewer who had no part in the integrator worked its first complete layout by reading, by extraction, by mutations in copies and by ngspice runs of the extracted integrator against its schematic at all seven corners, with an ideal 1 ns RSTN edge. No Monte Carlo, RC extraction or top cell was part of that review. The figures in the failing cases are the reviewer's, on that layout. The fixes were then made, and the figures after them come from ``make balance`` and the sign-off runs of the change that adds the integrator.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - V1
     - The tail mirror sets the width of the integrator. The cell boxes cover 67 % of its 5309 um2, with about 860 um2 empty right of the switches and the pair, and the latch sampler has to stand right of x = 108 um. OUTP and OUTN run 44.5 um past their last landing to the right edge, 6.7 fF each, which costs 0.7 % of the output.
     - moderate
     - None in this layout, as for I4. A tail mirror folded into two common-centroid rows under the device column would bring the right edge near x = 84 um.
     - The ``area`` row on the top cell.
     - open
   * - V2
     - OUTP and OUTN leave on neighbouring tracks 1 um apart, while the latch sampler's INP and INN are 22.96 um apart on its bottom edge. A direct route to each pin would make OUTN about 23 um longer, about 3.4 fF at the 0.150 fF per um of a track, over the 2 fF budget.
     - moderate
     - None in the integrator. The top cell takes both tracks to the latch sampler's axis and fans them out as mirror images.
     - The 2 fF check of OUTP and OUTN on the extracted top cell.
     - open, for the top cell
   * - V3
     - RSTN reached OUTP by 0.19 fF more than OUTN, an output step of 0.24 mV to 0.30 mV at the release of the reset and 16 uV to 44 uV at the input over the corners. I1 said that RSTN landed left of the drain buses, but its column lay over the start of the D0 bus, because the columns were rounded onto a grid that did not start at the cells' edge. A mutation that put the RSTN track beside OUTP passed the tests and the 2 fF check with 4.99 fF against 1.20 fF.
     - moderate
     - The columns stand on a grid from the switches' left edge, so RSTN lands left of the drain buses, and the difference is 0.14 fF. ``make balance`` holds the capacitance of OUTP and OUTN to RSTN within 0.3 fF, 0.45 mV at the outputs and 0.08 mV at the input at ss_hot. Mirroring the switch cell's gate bars and drain columns was not done.
     - The RSTN row of ``make balance``, which the mutation fails by 3.785 fF.
     - fixed; 0.08 fF left in the switch cell
   * - V4
     - VDD ran beside OUTP and VSS beside OUTN, 6.31 fF against 1.42 fF to VDD, so a 20 mV step on VDD moved the output by 0.076 mV at tt, 7.5 uV at the input.
     - minor
     - A VSS shield runs on each side of the output pair, and VDD lies beside neither. OUTP and OUTN now have 0.72 fF and 1.42 fF to VDD, the rest inside the switch cell.
     - ``make balance`` output totals; the ripple rows on the top cell.
     - fixed
   * - V5
     - After extraction the output at the decision is 32.8 mV at ss_hot against the 35 mV of the plan's table, and the common mode reaches 1.557 V at ss_cold, above the 1.55 V of the plan.
     - minor
     - None: 32.8 mV is 16 times the sampler's 2.0 mV sigma, and the offset rows are run at 1.6 V. The extracted figures per corner are in ``doc/integrating_sampler.rst``.
     - The pattern decks with the extracted integrator, given in the datasheet.
     - closed without change
   * - V6
     - INP rose from GP across DP, S, DN and GN, while INN left from GN and crossed nothing, so INP had 3.918 fF to OUTN and INN 3.579 fF to OUTP. The common-mode fall of 0.39 V then puts 0.19 mV more on INP than on INN for each 1 pF at the inputs, if the driver has a high impedance.
     - minor
     - INN's column reaches down to the GP bus, so each input column crosses both drain buses and the other gate bus. The cross terms are now 3.923 fF and 3.641 fF, and the rest lies inside the pair cell.
     - ``make balance`` input totals, 14.393 fF and 14.459 fF.
     - fixed in part
   * - V7
     - The VDD landing on the switches' n-tap ring stood 0.545 um from the VSS strip, though the generator and the datasheet said that every other met3 keeps 1.2 um from the plates and the strip.
     - minor
     - The strip lands on the switches' p-tap ring left of the VDD column. No other met3 is within 1.2 um of the plates or the strip.
     - A geometry count of the built GDS in the review, now zero; DRC for the plates themselves.
     - fixed
   * - V8
     - The fault patch removed the ring before the pair's extent was taken, so the faulty pair stood 0.41 um lower and further left and its met1 moved with it.
     - minor
     - The patch removes the ring shapes after the pair is placed. The faulty GDS differs from the good one in tap, licon1 and psdm alone.
     - The fault ``guard_ring_removed``; an XOR of the two GDS files on the change that adds it.
     - fixed
   * - V9
     - The met1 VSS bridges and the vertical met3 IBIAS wire leave the rule of met3 horizontal and met4 vertical.
     - minor
     - Written down in the layout section of ``doc/integrating_sampler.rst`` with the plate stubs and the strip.
     - None.
     - closed without change
   * - V10
     - ``grids.track_at`` and the opening of virtual instances in ``write_gds`` had no test, and the port test did not check the order of the channel's tracks.
     - minor
     - Tests added.
     - ``tests/test_tech.py``: track_at with and without an origin, an instance mirrored about the vertical written where laygo2 places it; ``tests/test_integrator.py``: channel ports in track order 1 um apart.
     - fixed

Found sound in that review: the tail node couples to OUTP and OUTN alike, 3.175 fF and 3.183 fF, and its 28.2 fF is common mode; the capacitors are mirror images, and setting the plate clearance to 0.3 um fails KLayout's capm.2b_a and Magic's capm.11; DRC and LVS pass on the faulty copy of ``guard_ring_removed`` and the ring check flags all twelve nfets of the pair; the source via of the switches carries 104 uA at its peak and 1.32 pC a reset at ff_cold, and the outputs are back at 1.7999 V 0.46 us after the reset starts; the primitives sign-off passes with the new bus order of the switches.

Review of the top cell
----------------------

One reviewer who had no part in the top cell worked its first complete layout, the sized delay chain and the changed benches by reading, by extraction, by a patched copy and by ngspice runs of the extracted top cell in decks of the reviewer's own, with at most three runs at a time. No sign-off run, DRC, LVS, antenna check or Monte Carlo was part of that review. The figures in the failing cases are the reviewer's. The fixes were then made, and the figures after them come from the sign-off run at commit 5a4b36a.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - T1
     - The decision was timed where the lower StrongARM output fell through VDD/2. Near the threshold both outputs fall together and part later, so in the block offset search at ff_cold that time read 9.0 ns where the outputs stood VDD/2 apart only at 19.5 ns, and the printed margin of 37.4 ns was 26.8 ns. Over the last three search steps at ss_hot it stayed at 18.9 ns to 19.1 ns while the parting moved from 25.9 ns to 28.9 ns, so a slow latch would have passed.
     - moderate
     - The decision is taken where the two outputs stand half the supply apart, in the pattern, ripple and block offset benches.
     - ``tests/test_sampler_benches.py``: a stand-in whose outputs fall together to 0.8 V after 7 ns and part after 15 ns gives 15.6 ns. The sign-off run gives 19.5 ns and 26.8 ns at ff_cold in the offset search.
     - fixed
   * - T2
     - The chain length rested on two figures that cancelled. The factor for decisions near the threshold divided a sense output time by an early decision time, and the sizing code's chain had no wiring on its inner nodes, where the extraction shows 5.1 fF to 6.5 fF, so it ran about 22 % fast. With both corrected the code would have chosen nine stages by its own model.
     - moderate
     - The sizing code takes the latest decision at each corner from the block offset search on the extracted top cell, with no factor, and loads each inner node of the chain with 6 fF and RSTN with 17 fF. It still chooses seven stages, and its reset start now agrees with the extracted top cell within 1 %.
     - ``tests/test_sampler_sizing.py``: the least length in both orders of the corners, and one corner just short moving the choice to nine. The chain deck without wiring against the pattern bench on the schematic top within 10 %.
     - fixed
   * - T3
     - DOUT was read at two instants only, so a dip between them, at the reset release or a ripple step, would pass. None was seen: DOUT stayed within 0.10 V of its rail in every bit the reviewer ran.
     - minor
     - A bit counts only when the least or greatest level of DOUT over the held interval lies on the right side of VDD/2.
     - ``tests/test_sampler_benches.py``: DOUT inverted for 0.7 us after each falling edge counts 0.
     - fixed
   * - T4
     - The top cell's LEF gives every signal pin the direction INOUT, which ``habitgrid.abstract`` writes for every cell.
     - minor
     - Each pin takes its direction from the port table of its kind of cell in ``habitgrid.ports``, signal pins INPUT or OUTPUT, VDD and VSS INOUT with USE POWER and USE GROUND, and every metal that a cell uses is obstructed over the whole cell but for its pins.
     - ``tests/test_primitives.py``: the directions of a row, numbered switch ports, a port or a kind that the table lacks, obstructions and pins covering every drawn metal. The LEF check and the rebuilt LEF rows of both sign-off configurations.
     - fixed
   * - T5
     - The sine bench's window starts 63 ns after the falling edge, the sizing code's release at tt, where the extracted top cell releases the reset about 70 ns after it at tt and 85 ns to 90 ns at ss_hot. That is 0.05 % of the window.
     - minor
     - The release is now taken from the chain with its wiring, 70 ns at tt. The bench keeps one window for every corner, so at ss_hot it starts about 14 ns before the release.
     - ``tests/test_sampler_sizing.py`` checks the bench's window against the sizing code's release. The rows ``sine_rejection``, least 40.1 dB against 30 dB.
     - fixed in part

Found sound in that review: on the parting measure the reset starts 26.8 ns to 41.4 ns after the latest decision of the offset search at the seven corners; the block offset without mismatch is -0.017 mV to -0.051 mV; the top cell's outputs total 93.05 fF and 92.72 fF, with 1.374 fF and 1.238 fF to RSTN, 0.021 fF each to the buffered clock and nothing to CLK, its inverse or the chain; VDD reaches the outputs with 0.80 fF and 1.50 fF, about 6 uV at the input for a 100 mV supply step; the StrongARM's outputs and its P and Q nodes stay within 0.04 fF of each other in the top cell; with ``halved_input_w`` the 6 mV pattern counted 16 of 32 at tt, ss_hot and ff_cold, the output difference keeping one sign for both input signs; a pattern run on the extracted top cell takes about 10.5 s on one core and an offset search 11.2 s.

Review of the landed integrator
-------------------------------

After the integrator was signed off, one reviewer who had no part in it put both extracted halves into the schematic top, drew two fresh Monte Carlo seeds on every matching row with ``signoff sim --seed``, and ran Magic's antenna check with the kit's tech file on the extracted blocks. The figures in the failing cases are the reviewer's. Finding 29 was answered with the top cell, and findings 30 to 32 with the repairs that followed it. The runs named in the last two columns were made for those repairs.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 29
     - With both halves extracted, the three-stage chain started the reset 13.9 ns (ff_cold) to 21.7 ns (ss_hot) after the clock edge, while the latest decision came 14.0 ns after it (ss_hot, 0.5 mV), so the reset margin was 7.2 ns to 11.4 ns against the 20 ns rule. Every pattern still counted 32 of 32.
     - serious
     - The chain is sized from the extracted top cell's latest decision at every corner, which gives seven stages, as under finding 20.
     - Rows ``reset_margin_6mv``, ``reset_margin_1mv``, ``block_reset_margin`` and ``block_reset_margin_mismatch`` in the sign-off run at commit 5a4b36a, least 39.5 ns, 37.9 ns, 26.8 ns and 31.2 ns.
     - fixed
   * - 30
     - ``signoff sim signoff/integrating_sampler.toml offset --samples 30 --seed 40961`` on the extracted latch sampler gave 2.090 mV at 1.1 V and 2.591 mV at 1.6 V, so the goal ``sampler_offset_to_prediction`` read 1.258 against its bound of 1.2. Seed 8893 gave 1.873 mV and 2.220 mV, a ratio of 1.078.
     - minor
     - None to the goal or the circuit, as under finding 24. The sigma at 1.6 V pooled about each draw's own mean over the 190 samples that exist, seeds 1 to 100, 52817, 40961 and 8893, is 2.258 mV, 9.6 % above the prediction of 2.06 mV, and 14.6 % above the 1.97 mV that the extracted shares of ``habitgrid.sizing.extracted_offset`` add up to. At 1.1 V it is 1.846 mV, 8.6 % above the prediction of 1.70 mV. The comparison and what the shares leave out are given in the integrating sampler's datasheet.
     - The four ``signoff sim ... offset --corner tt`` runs, ``--samples 100`` and ``--samples 30 --seed`` 52817, 40961 and 8893, on the layout of commit 260ff4b, which the later changes leave as it was. They reproduced the reviewer's figures and the earlier 100-sample figures to the digits given. The goal in CI reads the locked seeds.
     - open, listed miss
   * - 31
     - With seeds 40961 (samples 4 and 17) and 8893 (samples 3 and 20) the ``mirror`` bench's ``compliance_v`` found no crossing, because those samples' ratio error stayed above 2 % down to 0.3 V. No row read the figure, so nothing showed it.
     - minor
     - The compliance is taken against each sample's own current at 0.9 V, as the lowest output voltage above which the current stays within 1 % of it. Where no swept point below 0.3 V is within 1 %, the bench prints the held 0.9 V, which fails the row. Rows ``mirror_compliance`` (every corner) and ``mirror_compliance_mismatch`` (30 samples) of the project's own hold it at 0.3 V, below the input pair's common source.
     - ``signoff sim signoff/primitives.toml mirror --samples 30 --seed 40961`` and ``--seed 8893``: every sample gives a figure, 0.129 V to 0.132 V. ``tests/test_benches.py``: a stand-in that settles at 30 mV ln 5 by hand, one whose 2 % dip ends the settling late, one that never settles and one that leaves 1 % again at the top of the sweep, which both print 0.9 V and fail the limit.
     - fixed
   * - 32
     - signoff notes that antenna rules are not run, and nothing else ran them, while the specification asks for no errors on the kit's full deck. Magic's ``antennacheck`` found none on the extracted integrator and latch sampler, and flagged an nfet gate planted on a 2 mm met1 line.
     - moderate
     - ``make antenna`` runs Magic's ``antennacheck`` with the kit's tech file on every cell of both configurations as a stage of ``make test``, and fails on a violation, a missing or unreadable layout, a missing top cell and a Magic run that does not finish.
     - ``tests/test_antenna.py``: lines 3 % past and 3 % under the limit on met1, met2 and li1, a gate with and without a diode, a missing top cell, a layer that Magic cannot read, a device count that differs from the schematic, a garbled, truncated and missing file. The fault ``antenna_violations_kept_as_notes``. Magic checks no poly, which the test keeps as an expected failure.
     - fixed in part

Found sound in that review: with both halves extracted every pattern, input level and ripple rate counted 32 of 32 at every corner it was run at, and the supply current read 0.033 uA to 0.057 uA; on both fresh seeds the pair offset (1.016 mV, 1.139 mV), the mirror match (1.059 %, 1.212 %) and the sampler offset (2.591 mV, 2.220 mV) hold their limits; the locked seeds run again gave the locked figures exactly.

Review of the repairs
---------------------

One reviewer who had no part in the repairs for findings 29 to 32 worked the change at commit ffd2fbf by reading, by mutations in copies, by the antenna check on altered cases and by ngspice runs of the mirror bench and of the integrator's tail. No CI run or sign-off run was part of that review. The fixes were then made in the change that follows it.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - A1
     - The antenna check passed a cell whose failing met1 line lay on a datatype that Magic could not read, and one whose diffusion Magic did not read, so that no device was extracted. Magic said so on stderr before the report, which the check did not read.
     - moderate
     - The check fails on any error line of Magic's output before the report and any stderr line there other than its count of warnings, and on an extracted MOS count that differs from the count of the cell's schematic.
     - ``tests/test_antenna.py``: the line past the limit on datatype 99, the device count given as 0 and as 2 for a one-device case, a configuration cell without a schematic. ``make antenna`` passes all 46 cells with their counts.
     - fixed
   * - A2
     - The compliance rows were justified by the integrator's tail, which is not the cell they measure. The integrator's own tail, a 1:1 cascode mirror with its cascode gates on IBIAS, settles within 1 % only at 0.361 V at ss_cold and 0.350 V at ff_cold by the reviewer's sweep of its schematic devices, and at ss_cold its current at the 0.344 V tail node is 1.04 % below its value at 0.9 V.
     - moderate
     - The reason now names the library's 1:4 cell, which the rows hold, and ``doc/primitives.rst`` says that no row holds the integrator's tail. Its 1 % moves only the integrator's common-mode drop, so no row was added.
     - The reviewer's sweep, not repeated here. The pattern rows of ``signoff/integrating_sampler.toml`` at every corner.
     - open, listed
   * - A3
     - No CI run or stage times were recorded for the change, and the run times in ``doc/primitives.rst`` still gave eight faults.
     - moderate
     - The run times in both datasheets are taken from the CI run of this change.
     - The ``.ci/run`` named in the run time sections.
     - fixed
   * - A4
     - The documents said the bench prints 0.9 V when no swept point below 0.3 V is within 1 %, while it does so when the last swept point, 0.288 V, is not, and one stand-in that settles and leaves 1 % again was counted as never settling.
     - minor
     - The documents and the deck's comments give the bench's rule and say that the output is not swept between 0.288 V and 0.9 V.
     - ``tests/test_benches.py``, the late rise case.
     - fixed
   * - A5
     - No test failed when the check ignored Magic's exit status.
     - minor
     - A stand-in Magic that prints a clean report and exits with status 3 must fail.
     - ``tests/test_antenna.py``
     - fixed
   * - A6
     - The pooled comparison gave the shares' readout as 21 ns into the evaluation, where it is 19 ns, stated an unmeasured cause as the one, and named no run for the 30 mV step.
     - minor
     - Both causes are given as candidates, the readout as 19 ns, and the run is named.
     - ``doc/integrating_sampler.rst``
     - fixed
   * - A7
     - The antenna section gave the 400 limit to met1 to met3 only, gave li1's diode term wrongly and left out the contact and via rules.
     - minor
     - The section gives met1 to met5, the contact and via ratios, and the diode terms as the tech file's own.
     - ``doc/primitives.rst``
     - fixed
   * - A8
     - ``make antenna`` named the two configurations by hand, so a new one would go unchecked.
     - minor
     - The target runs the check on every configuration in ``signoff/``, as the sign-off target does.
     - ``make antenna`` in ``make test``
     - fixed
   * - A9
     - The seed 40961 miss was not listed beside finding 24.
     - minor
     - Finding 24 points to finding 30.
     - ``doc/design_review.rst``
     - fixed

Found sound in that review: ``make antenna`` passes all 46 cells; the planted fault fails five tests; a poly line at 20 times the limit passes, as the expected failure says; the flattened geometry of the StrongARM core, the latch sampler, the integrator and the top cell is the same before and after the placement change, and the MX, MY and R180 transforms agree with laygo2's own matrices; the mirror compliance figures at the seven corners and over the three seeds; the hand-worked stand-ins; the seed 40961 offsets and the pooled sigmas and goal values recomputed from the per-draw sigmas.

Findings made while the views were built
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - W1
     - The behavioural model decided at any bias current from 0.5 to 1.5 times 20 nA, while the corners run from 0.7 to 1.3 times, so it gave valid decisions where no run signs the block off.
     - minor
     - DOUT is unknown while IBIAS lies outside 14 nA to 26 nA.
     - ``tests/test_verilog_model.py``: 13.9 nA and 26.1 nA leave every bit unknown, 14.1 nA and 25.9 nA decide every bit.
     - fixed
   * - W2
     - Two rising edges closer together than DOUT_VALID, 1 us, let the decision of the first land after the second edge, where it stands until the second decision.
     - minor
     - Each decision carries the number of its edge, and DOUT takes it only while no later edge has come.
     - ``tests/test_verilog_model.py``: edges 500 ns apart leave DOUT unknown past the first decision's time and give the second decision 1 us after the second edge. The model before the fix gave the first decision there.
     - fixed
   * - W3
     - The plot script's checks, that the sample logs give the sigma of ``spec/values.csv`` over the row's count of samples and that the extracted layout is the one the run hashed, had no tests.
     - minor
     - Tests on cases, with the sigma 1e-6 above and below the value of ``spec/values.csv`` against a tolerance of 1e-9, one sample too few and one too many, a changed, missing and unhashed layout, and a missing log and one without a figure.
     - ``tests/test_datasheet_plots.py``
     - fixed

Review of the views
-------------------

One reviewer who had no part in the views worked the change at commit 38b1a6f by reading, by mutations of the model in copies, by small testbenches of the model's own, by the datasheet command on altered copies of a saved sign-off run, and by a script of the reviewer's that looks for a clear path to every LEF pin. No router read the abstracts and no CI run was part of that review. The fixes were made in the change that follows it, and the runs and tests named in the last two columns were made for them.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - D1
     - The abstracts obstructed each used metal over the whole cell but for the pins on it, so a pin inside the cell was boxed in on its own layer and covered on the layer above. 62 supply pins of 35 library cells could not be reached, the top cell's pins, which lie on its edges, being the exception.
     - serious
     - Each obstruction leaves a window over every pin below it, the pin widened by 0.1 um less the drawn metal of each layer between with its spacing, where a square of 0.33 um fits.
     - ``tests/test_ports.py``: every pin of the 46 committed abstracts touches the edge or has a clear square above it, a window opens with 10 nm to spare and not 10 nm short, keeps the spacing of drawn metal, and a pin under drawn metal is found unreachable. The LEF check and the rebuilt LEF rows of both configurations, 114 and 24 items.
     - fixed
   * - D2
     - A model that decided on the input at the edge instead of its integral passed every test, because the pattern holds the input through each low phase.
     - moderate
     - Tests reverse the input 40 us into the low phase, in both orders.
     - ``tests/test_verilog_model.py``: the mutant fails both cases.
     - fixed
   * - D3
     - A clock edge through an unknown level, 0 to x to 1, left the decision of the bit before standing as a valid DOUT.
     - moderate
     - An unknown or floating CLK drops the decision and any decision on its way.
     - ``tests/test_verilog_model.py``: CLK unknown in either phase and floating within the low phase.
     - fixed
   * - D4
     - After a supply dropout in the high phase DOUT came back with the old decision, and two mutants of the power logic, one that never cleared the whole low phase and one that started it whatever the supply, survived every test.
     - moderate
     - A loss of supply or bias drops the decision and any decision on its way, and a low phase that such a spell touches decides nothing.
     - ``tests/test_verilog_model.py``: the supply lost in each phase, before the decision lands and across a falling edge, and IBIAS out of range within a low phase. Both mutants fail.
     - fixed
   * - D5
     - The datasheet command skipped every input that git does not track, the layouts and netlists under ``build/`` among them, so one run was accepted for two commits and a report with zeroed build hashes was accepted. A line with a condition that its row does not sweep was read as if it had the row's own.
     - moderate
     - The run folder must lie in ``build/signoff`` of a clean work tree at the named commit, every hashed input must be there with its hash, and every condition of a line must be the row's fixed value or one of its swept values.
     - ``tests/test_datasheet.py``: a run outside a work tree, at another commit, with a changed tracked file, a changed or missing build file and a zero hash, and lines with a stray, missing, repeated or unlisted condition.
     - fixed
   * - D6
     - INP, INN and IBIAS were USE SIGNAL and CLK too, so a digital flow could buffer the analog nets.
     - moderate
     - The port table carries a use for each port, ANALOG for the analog pins, CLOCK for the clocks and SIGNAL for the logic.
     - ``tests/test_ports.py``, the committed abstract of the top cell. The LEF check of ``signoff run``.
     - fixed
   * - D7
     - A line at a corner that its row does not name added a column, a sample numbered 99 at another corner was accepted, and the statistic text was not read.
     - moderate
     - Each line must lie at a corner of its row, a row with samples must give samples 1 to N at its own corners, and the statistic must be the row's.
     - ``tests/test_datasheet.py``: a line at a foreign corner, sample 99 and sample 0, a repeated or missing sample, a wrong or missing statistic.
     - fixed
   * - D8
     - The comparison of a figure with the run's own ``spec/table.md`` was made in pytest on a trimmed case, because pytest runs before the sign-off in ``make test``.
     - minor
     - The command compares the worst, least and greatest figure and the status of every row with ``spec/table.md``, so ``make results`` does it on the fresh run.
     - ``tests/test_datasheet.py``: one figure changed in table.md, in both modes, a row and the file missing. ``make results`` in ``.ci/run``.
     - fixed
   * - D9
     - The port table gave VDD and VSS a direction for a kind of cell that it does not know, and nothing tied the model's ports to the schematic or the table. The switch array's drains are OUTPUT, so in the integrator a switch and the pair both drive OUTP and OUTN.
     - minor
     - The kind is checked first, and a test reads the model's port list against the schematic's order and the table's direction and use. The drains stay OUTPUT, because every signal pin takes INPUT or OUTPUT and a switch drain drives its node as the pair's drain does.
     - ``tests/test_ports.py``, ``tests/test_verilog_model.py``
     - fixed in part
   * - D10
     - A low phase of 2 ns gave a valid decision, where the reset delay chain holds the integrator for 70 ns to 90 ns after the falling edge.
     - minor
     - The model integrates from RESET_HOLD, 90 ns, after the falling edge, and a shorter low phase decides nothing.
     - ``tests/test_verilog_model.py``: low phases of 89 ns and 91 ns.
     - fixed
   * - D11
     - The plot script read DOUT half a bit after each rising edge, at the falling edge, so a DOUT that flipped there passed, and the first bit of the pattern 1001 equalled DOUT's level before any decision.
     - minor
     - DOUT is read 0.95 of a bit after each edge, the deck must run that long, and the plotted pattern is 0110.
     - ``tests/test_datasheet_plots.py``: a DOUT that flips at the falling edge fails, as do waves and a transient that end early.
     - fixed
   * - D12
     - The datasheet said that ``signoff run`` rebuilds the abstracts, that the plot script checks what it simulates, and that the circuit decides DOUT within 30 ns, and the finding W3 claimed limits that its test does not have. Not run left out the model's untested cases, the pin access and the CI run of the change.
     - minor
     - The sentences say what is done, and Not run and Run time were brought up to date.
     - ``doc/integrating_sampler.rst``, ``doc/design_review.rst``
     - fixed

Found sound in that review: every abstract rebuilds to the committed bytes and passes signoff's LEF check; no obstruction covers a pin on its own layer; the 32 reads of the committed sign-off log equal those of the saved run at commit 1b5526a; the stimulus edges and read windows agree with the pattern bench within 0.5 ns; swapped inputs fail all 32 bits; garbled, cut and missing stimulus files stop with the file and line; the edge-number guard of W2 is covered; the tables written from the saved run equal the committed ones but for the commit; the corner columns, worst values and rounding of the supply, reset margin, block offset and sine rows; the plot decks use the corner models of the sign-off; the typed output and common-mode figures and the block offset range agree with the logs.

Found after the views landed
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 26 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - V1
     - The datasheet's 89.2 dB of sine rejection at ff_cold for four cycles is the residue cancelling the block's offset at zero phase.
     - minor
     - The figure is withdrawn, and the offset's part in rejection_db is stated.
     - ``doc/integrating_sampler.rst``
     - fixed
