Integrating sampler
===================

The integrating sampler decides each bit of the receiver's baseband. It integrates the differential input over the low half of each bit clock on two capacitors and decides the sign of the result at the rising edge of CLK with a StrongARM latch. DOUT holds that decision until the next rising edge, and it is high when INP was above INN. The block runs from 1.8 V and draws a few tens of nanoamperes, the bias current included.

The integrator, the latch sampler and the top cell are drawn and signed off, and every row of the specification runs on the extracted top cell, the latch sampler's offset rows on the extracted latch sampler. The block is delivered as a LEF abstract, a behavioural Verilog model and this datasheet, which are described under Views.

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
     - ``integrator``, ``latch_sampler``, a clock buffer of two inverters and a reset delay of seven delay inverters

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

The reset switches are driven by CLK through an inverting chain of seven delay inverters, so at the rising edge the latch decides before the outputs are pulled back to VDD. At the falling edge the same chain holds the reset about 70 ns longer, and the integration window is half a bit less that release.

The latch has decided once its two outputs stand half the supply apart. Near the threshold both outputs first fall together and part only later, so the time at which the lower one crosses VDD/2 came up to 11 ns early in the review of the top cell (finding T1 of the design review). The reset starts when RSTN has fallen to 0.9 of VDD, before either switch conducts at any corner. The table gives the latest decision after a rising edge over the 32 bits of the 6 mV and the 1 mV pattern and over the 14 bits of the block offset search, whose last steps lie within microvolts of the threshold, and the earliest reset start over all three. These bench figures are not rows of the specification, so they are typed from the logs of the sign-off run at commit ffd2fbf on the extracted top cell, where they are the same as in the run at commit 5a4b36a, which added the top cell. The reset margins are rows, and their table under Results is written from the report.

.. list-table::
   :header-rows: 1

   * - Corner
     - Latest decision, 6 mV (ns)
     - Latest decision, 1 mV (ns)
     - Latest decision, offset search (ns)
     - Earliest reset start (ns)
   * - tt
     - 9.2
     - 11.3
     - 23.5
     - 57.2
   * - ss_cold
     - 8.8
     - 10.6
     - 23.9
     - 58.1
   * - ss_hot
     - 13.3
     - 16.2
     - 28.9
     - 70.0
   * - ff_cold
     - 6.5
     - 8.1
     - 19.5
     - 46.0
   * - ff_hot
     - 9.4
     - 11.7
     - 20.9
     - 54.7
   * - sf
     - 9.0
     - 11.2
     - 22.5
     - 60.4
   * - fs
     - 9.5
     - 11.7
     - 23.9
     - 55.0

The least margin falls at ff_cold in the offset search, whose decisions come latest. Over the 30 Monte Carlo samples at tt the offset search decided at 27.1 ns at the latest.

The chain length is chosen by the sizing code. It simulates chains of 3 to 11 delay inverters at every corner, each node loaded with its extracted wiring (6 fF inside the chain and 17 fF on RSTN besides the two switch gates), and takes the least odd count whose reset starts 20 ns after the latest decision of the table at every corner. ff_cold sets it. Five stages start the reset there 30.7 ns after the edge, against the 39.5 ns needed, and seven stages 46.1 ns. The simulated chain starts the reset within 1 % of the extracted top cell at tt, ss_hot and ff_cold. A chain that is longer than it needs to be costs nothing that matters, because 70 ns is 0.14 % of the window.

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
     - nfet and pfet 0.42 um by 4 um, seven in the chain
     - reset start at least 20 ns after the latest decision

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

The pattern bench applies 32 bits of plus and minus 6 mV with 16 of each sign, single bits, runs of two and runs of eight, changing at the bit boundaries. A bit counts as correct only when DOUT stays on its side of VDD/2 from 1 us after the rising edge that decides it to 0.95 of a bit after that edge, which takes in the StrongARM precharge at the falling edge, the reset release and any ripple step. The bench measures the least or the greatest level of DOUT over that interval, so the count is printed whatever the circuit does. It also prints ``decision_ns``, the latest decision after the 32 rising edges, and ``reset_margin_ns``, the earliest reset start less that decision, both as defined under Timing. The supply current is averaged over the 32 whole periods after the first falling edge. The operating point leaves the StrongARM balanced with CLK high, and it draws 1.2 uA to 13 uA, depending on the corner, until the first falling edge, which the average leaves out. The differential output and its common mode are printed at the decision of bit 16, a minus bit after eight plus bits, as ``output_minus_mv`` and ``common_mode_minus_v``, and of bit 26, a plus bit after eight minus bits, as ``output_plus_mv`` and ``common_mode_plus_v``.

The ripple bench is the pattern bench with a square wave on VDD at the bit rate, high while CLK is high at ripple_phase 0 and later by ripple_phase of a bit otherwise. It counts the bits and prints the timing in the same way.

The block offset bench finds the input of the whole block at which DOUT changes, by bisection over successive bits of one transient. The differential input is held for a bit, DOUT is read 1 us after the rising edge that decides the bit, and the control script stops the transient there, alters the input for the next bit and resumes, so every input step falls inside the reset phase. The first two bits try plus and minus 10 mV and must decide high and low, or the run prints an error and no figure. Twelve bisection bits follow, down to a step of 4.9 uV. The bench prints ``offset_mv``, and ``decision_ns`` and ``reset_margin_ns`` over its 14 rising edges. It runs with a relative tolerance of 1e-4, because at the default the RSTN crossing came up to 1.5 ns early and differed from edge to edge, while the pattern bench, whose margins are larger, keeps the default.

The offset bench clocks ``latch_sampler`` alone with five rising edges 60 ns apart. A sampler whose load depends on its state has a threshold that depends on its last decision, as the first schematic with a NAND set-reset latch on the StrongARM outputs had (9 mV to 20 mV). The bench therefore sets the latch high, then low, tries the input called upper, sets it high and tries the input called lower. One bisection finds the input that lifts DOUT from a low decision and another the input that drops it from a high one, both within plus and minus 100 mV, in 12 steps that share their 14 transients. Every decision is read 40 ns to 58 ns after its edge, because a decision near the threshold takes over 15 ns at ss_hot after extraction. offset_mv is the mean of the two thresholds and hysteresis_mv half their distance. The run prints an error and no figure when an end of the range or a setting edge does not decide as expected. A Monte Carlo sample keeps its mismatch through the ``alterparam`` and ``reset`` of the search.

The sine bench integrates a sinusoid of amplitude vsin with ``cycles`` whole periods between 70 ns after the falling edge, the release of the reset at tt, and the rising edge, in one copy of the block, and a DC input of the same amplitude in a second copy. The sinusoid starts at zero phase at the start of the window. rejection_db is 20 log10 of the ratio of their differential outputs at the rising edge, taken as they stand, so the block's own offset enters it together with the sinusoid's residue.

``tests/test_sampler_benches.py`` checks the benches themselves. With a stand-in block whose DOUT never leaves VSS or VDD, the pattern bench counts the bits of that level in an unbalanced pattern. With the input inverted the real block must count none. With DOUT inverted for the whole low half of each bit, or for the 0.7 us after each falling edge, the schematic block must count none on the pattern bench, and with the first of these on the ripple bench too. A behavioural stand-in whose latch decides 7 ns after an edge for a one and 12 ns for a zero and resets 30 ns and 25 ns after it must give a decision of 12.6 ns and a margin of 13 ns, whichever comes first, and one whose outputs fall together to 0.8 V after 7 ns and part after 15 ns must give the later time. ``tests/test_block_offset.py`` runs the block offset bench on the schematic, where the offset must lie within 0.5 mV of zero, and again with 2 mV in series with INP, which must move it by minus 2 mV. Stand-ins whose DOUT never moves must fail the search without a figure, and a stand-in with known decision and reset times checks the timing figures with the extremes at either end of the search. A latch sampler with three StrongARM input fingers on INP against two on INN must give an offset of minus n UT ln 1.5 for n from 1.2 to 1.6, and it gave -13.4 mV at 1.6 V. A latch sampler whose DOUT never moves must make the offset search fail without a figure. The tests also compare the committed pattern and ripple decks with the generator and check the ripple's phase.

Results
-------

Every row was run at the corners that it names, and the rows with samples over 30 samples at tt, in ``signoff run signoff/integrating_sampler.toml``. The pattern, ripple, sine and block offset benches ran on the extracted top cell, and the offset bench on the extracted latch sampler.

The tables below are written by ``python -m habitgrid.datasheet`` from the report and ``spec/values.csv`` of the run that their captions name, the sign-off of the CI run at commit 38b1a6f described under Run time. The run folder must lie at ``build/signoff/integrating_sampler`` of a git work tree whose HEAD is the named commit and whose tracked files are unchanged, and every input that the report hashes, the layouts and netlists under ``build/`` included, must be in that work tree with the hash that the report gives. The configuration is read from git at the commit. Each line of ``spec/values.csv`` must lie at a corner of its row, with every condition at the value that the configuration sets or at one of its swept values. A row with samples must give its statistic over all of them, or else samples 1 to N, at its own corners or at tt. The command fails on any of these, and unless the run passed. A row swept over a condition has a line for each of its values, a row with samples gives its statistic or its extreme over the samples, and Worst is the value nearest the limit over the corners. The worst, least and greatest figure and the status of every row in the written tables must agree with ``spec/table.md`` of the run within the rounding of both, except that a row of samples without a statistic shows only its worst sample, which must lie between the least and the greatest. ``make datasheet RUN=FOLDER COMMIT=REV`` writes the tables into ``doc/integrating_sampler_results.rst`` and draws the plots of this section. ``python -m habitgrid.datasheet FOLDER --commit REV --check doc/integrating_sampler_results.rst`` fails unless the file holds the tables of the run in FOLDER, apart from the commit and the verdict in the captions. ``make test`` ends with that check on the sign-off run that it has just made, as ``make results``, so it fails in a work tree with changes to tracked files.

.. include:: integrating_sampler_results.rst

Each ``sine_rejection`` figure includes the block's own offset as well as the residue. The 89.2 dB at ff_cold for four cycles in the run at commit 38b1a6f is the residue cancelling that offset, which happens at the bench's zero phase alone, so it is not a measure of the block's rejection.

The supply current of each corner is drawn below from ``spec/values.csv`` of the same run at commit 38b1a6f.

.. image:: images/integrating_sampler_supply.png
   :alt: supply current of the row supply_current at each corner, from 35.1 nA at ss_cold to 59.4 nA at ff_hot

The pattern bench also prints the integrator output and its common mode at the decisions of bits 16 and 26 of the 6 mV pattern. They are not rows, so the table below is typed from the logs of the pattern bench in the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - output_minus_mv and output_plus_mv (mV)
     - common_mode_minus_v and common_mode_plus_v (V)
   * - tt
     - 58.6, 59.1
     - 1.420
   * - ss_cold
     - 46.9, 47.3
     - 1.564
   * - ss_hot
     - 31.9, 32.3
     - 1.563
   * - ff_cold
     - 103.9, 104.5
     - 1.246
   * - ff_hot
     - 71.5, 72.2
     - 1.244
   * - sf
     - 58.8, 59.3
     - 1.420
   * - fs
     - 58.4, 58.9
     - 1.421

The plus bit reads 0.4 mV to 0.7 mV more than the minus bit, 0.03 mV to 0.08 mV at the input, which agrees in sign and size with the block offset below.

The waveforms below come from ngspice runs of the decks ``build/datasheet/waveforms_tt.sp`` and ``build/datasheet/waveforms_ss_hot.sp``, which ``make datasheet`` writes. Each drives the extracted top cell as the pattern bench does, with the bits 0, 1, 1 and 0 at 6 mV, so that the first decision moves DOUT from the high level at which the operating point leaves it. The plot script refuses a layout other than the one hashed in the report of the sign-off run at commit 38b1a6f, and it simulates the netlist that ``make datasheet`` extracts from that layout just before, which the script itself does not compare with the layout. It fails unless DOUT, read 0.95 of a bit after each rising edge as the pattern bench reads it, gives the bits driven. DOUT changes a few nanoseconds after the rising edge that ends each bit, and the spikes on the outputs at the clock edges are the StrongARM coupling described under Timing.

.. image:: images/integrating_sampler_waveforms.png
   :alt: OUTP, OUTN, CLK and DOUT over four bits at tt and at ss_hot on the extracted top cell

The block offset without mismatch lies within 0.06 mV at every corner. Over the 30 samples at tt it lay between -2.69 mV and 2.45 mV, and its sigma puts the 6 mV rows 5.5 sigma out. The sizing code predicts the block's sigma as the pair's 0.99 mV and the latch's sigma over the integrator gain, added in quadrature, with the latch's sigma taken at the corner's sampler common mode between its figures at 1.1 V and 1.6 V. At tt the gain is 10.4 and the latch gives 0.18 mV, so the prediction is 1.007 mV, 7 % under the 30 samples. With the extracted latch sampler's 2.00 mV in place of the sizing code's 1.90 mV the prediction becomes 1.008 mV, because the pair gives nearly all of it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Block offset predicted sigma (mV)
   * - tt
     - 1.007
   * - ss_cold
     - 1.020
   * - ss_hot
     - 1.056
   * - ff_cold
     - 0.994
   * - ff_hot
     - 0.999
   * - sf
     - 1.007
   * - fs
     - 1.007

The offsets of the 30 samples are drawn below from the logs of each sample in the sign-off run at commit 38b1a6f. The plot script fails unless their sigmas are those of ``spec/values.csv``.

.. image:: images/integrating_sampler_offsets.png
   :alt: latch sampler offset at 1.1 V and 1.6 V and block offset of each of the 30 Monte Carlo samples at tt

The rows ``sampler_systematic_offset`` and ``sampler_hysteresis`` are taken on the extracted latch sampler without mismatch, and the offset search resolves to about 0.025 mV. No sample of the row ``sampler_offset`` showed more than 0.05 mV of hysteresis. The goal ``sampler_offset_to_prediction``, the worse sigma over the sizing code's 2.06 mV, was 0.970. With 100 samples, ``signoff sim signoff/integrating_sampler.toml offset --corner tt --samples 100`` on the extracted netlist gave 1.69 mV at 1.1 V, from -4.25 mV to 4.05 mV, and 2.09 mV at 1.6 V, from -5.05 mV to 4.81 mV, within 2 % of the prediction. That run was made on the change that adds the latch sampler's layout, which this one leaves as it was.

Fresh seeds spread further. ``signoff sim signoff/integrating_sampler.toml offset --corner tt --samples 30 --seed N`` gave the following sigmas on the extracted latch sampler of commit 260ff4b, whose layout the later changes leave as they were. The 100-sample run was repeated on the same layout and gave the figures above.

.. list-table::
   :header-rows: 1

   * - Seed
     - Samples
     - Sigma at 1.1 V (mV)
     - Sigma at 1.6 V (mV)
     - Goal ``sampler_offset_to_prediction``
   * - 1 (``--samples 100``)
     - 100
     - 1.692
     - 2.090
     - 1.015
   * - 52817
     - 30
     - 2.053
     - 2.478
     - 1.203, missed
   * - 40961
     - 30
     - 2.090
     - 2.591
     - 1.258, missed
   * - 8893
     - 30
     - 1.873
     - 2.220
     - 1.078
   * - pooled
     - 190
     - 1.846
     - 2.258
     - 1.096

Seeds 52817 and 40961 miss the goal's bound of 1.2, and both stand as listed misses. The goal is kept, because a 30-sample sigma has a standard error of about 13 %, so a band of 20 % about the prediction is about 1.5 standard errors wide. The pooled sigma is taken about each draw's own mean, and it agrees with the root of the sum of (n - 1) times each draw's printed sigma squared, over 186. At 1.6 V it lies 9.6 % above the sizing code's prediction of 2.06 mV and 14.6 % above the 1.97 mV that the extracted shares below add up to. With a standard error of about 5 % for 190 samples, these are 1.9 and 2.8 standard errors.

Run time
--------

On two cores, in ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` in a fresh clone at commit 38b1a6f, which adds the views, the whole of ``.ci/run`` took 36.2 minutes and passed. The stages took 32 s to set up, 57 s to build, 203 s for pytest, 4 s for the guard ring check, 34 s for the antenna check, 6 s for the balance check with its extractions, 1602 s for this sign-off, 176 s for the primitives' sign-off and under a second for the check of the results tables. This sign-off's spec check took 1182 s and its faults check 419 s for five faults, the two halved input pair faults each building and extracting a copy before their runs. Its ``spec/values.csv`` is the same, byte for byte, as that of the sign-off at commit 1b5526a.

The seconds per run below come from the times at which each run's deck and log were written in that sign-off, two runs at a time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Netlist
     - Runs
     - Mean (s)
     - Longest (s)
   * - ``pattern``
     - extracted top cell
     - 44
     - 13.9
     - 18.8
   * - ``ripple``
     - extracted top cell
     - 30
     - 12.3
     - 15.0
   * - ``sine``
     - extracted top cell, two copies
     - 6
     - 4.3
     - 4.6
   * - ``block_offset``
     - extracted top cell
     - 37
     - 11.5
     - 12.9
   * - ``offset``
     - extracted latch sampler
     - 74
     - 12.3
     - 14.1

On the eight cores of the development machine the sign-off of commit 5a4b36a took 9 min 16 s, 40 minutes of processor time. On the same machine ``make datasheet`` took 7.4 s for the sign-off run of commit 38b1a6f, the extraction of the top cell and the two ngspice runs of four bits included.

A largest step of 1 ns in the ``offset`` bench would halve its run time, but it moved the thresholds of three Monte Carlo samples by 0.4 mV to 0.8 mV against 200 ps, so the bench keeps 200 ps. Against 100 ps those samples moved by 0.05 mV at most.

Layout
------

The top cell, the integrator, the latch sampler, its StrongARM core and the logic cells pass DRC, LVS with device sizes, extraction, the LEF check and the guard ring check in ``signoff run signoff/integrating_sampler.toml``, and ``make antenna`` finds no antenna violation on any of them. The block cells are drawn by code, ``python -m habitgrid.blocks.strongarm``, ``python -m habitgrid.blocks.latch_sampler``, ``python -m habitgrid.blocks.integrator`` and ``python -m habitgrid.blocks.integrating_sampler``, from ``sizes/integrating_sampler.toml``. The latch sampler, the integrator and the top cell place their cells as laygo2 virtual instances through the helpers of ``habitgrid.blocks.placement``. The latch sampler abuts its logic cells on the core's edges, which lie off the placement grid, so it sets their origins directly, and its left column is the mirror image of the right one with the middle cells turned upside down.

.. image:: images/integrating_sampler.png
   :alt: integrating_sampler layout, the integrator at the left, the latch sampler at the upper right above two rows of delay inverters, and a column of delay inverters at the right edge

The top cell has the three columns of the floorplan. The integrator, with its capacitors on the left and its devices in the middle, stands at the origin as it is signed off. The latch sampler stands to its right, mirrored left to right, with its bottom edge 24.6 um up, and the clock buffer and the delay chain stand in rows of logic cells under it and in a column further right. The chain's last stage stands nearest the integrator's RSTN pin. The latch sampler is mirrored because OUTP leaves the integrator's channel above OUTN, and the mirror puts its INP pin on the side where OUTP arrives, so that neither output crosses the other.

OUTP and OUTN run on their channel tracks to the latch sampler's axis, rise side by side 1 um apart and part into two legs to the latch sampler's inputs, which are 22.96 um apart. VSS shields run beside both outputs all the way and land on the latch sampler's VSS strap. The two routes are mirror images above the point where they part, and below it OUTP is 2 um longer. RSTN, CLK and the buffered clock cross neither output. The supplies, IBIAS, RSTN and the clock run on met4 columns 1 um apart, and the supply straps of each row of logic cells are joined on met1 and landed on the VDD and VSS columns. The links between the stages of the chain, the RSTN and clock runs along the row of logic cells and the clock into the latch sampler's CLK pin run at the pins' own heights, and the VSS wire over the output legs runs along the latch sampler's strap.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place (um)
   * - INP, INN
     - met4
     - top edge, x 55.59 and 59.59, the integrator's pins carried up
   * - DOUT
     - met3
     - top edge, x 115.405
   * - CLK
     - met3
     - right edge, y 11.0
   * - IBIAS
     - met4
     - bottom edge, x 108.975
   * - VDD, VSS
     - met4
     - bottom edge, x 154.975 and 155.975

``make balance`` checks the extracted top cell's outputs within 2 fF and their capacitance to RSTN, CLK and the buffered clock within 0.3 fF. In the run at commit 5a4b36a, OUTP had 93.045 fF in all and OUTN 92.715 fF, 1.374 fF and 1.238 fF of it to RSTN, 0.021 fF each to the buffered clock and nothing to CLK or its inverse. The difference to RSTN is the integrator's own.

The top cell is 177.01 um by 53.555 um, 9479.8 um2, and misses the 5000 um2 of the stretch row ``area``, which the integrator alone, at 5417.4 um2, already exceeds. With the latch sampler above the channel the top cell is 3.4 um taller than the integrator, and four of the seven delay inverters, of 171.5 um2 each, stand in a column of their own. Three stages would give 8371.2 um2.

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
   * - ``integrating_sampler``
     - 177.01 by 53.555
     - 9479.8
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

Over the 190 pooled samples the sigma at 1.6 V, 2.258 mV, lies 14.6 % above the sum of the shares. No device is missing from the sum, because every active device of the extracted netlist is stepped, the devices of the logic cells add at most 0.016 mV each, and the kit's models draw a threshold shift alone, which the step in series with the gate covers. Nor is one device's response far from linear. The functions ``offsets`` and ``shares`` of ``habitgrid.sizing.extracted_offset``, run once at tt and 1.6 V on the extracted latch sampler of commit 260ff4b with the sizing code's step set to 30 mV in place of 10 mV, gave shares that summed to 2.00 mV against 1.97 mV. Two things that the shares leave out remain as candidates, and neither has been measured. One is the interaction of devices drawn together, such as the input pair with the cross-coupled nfets, whose share may depend on how far the pair has already parted P and Q. The other is the readout, since the shares read OUTP 19 ns into a single evaluation while the offset bench decides by DOUT over successive bits.

The extracted latch sampler decides later than its schematic. At ss_hot and a 1.6 V common mode the falling StrongARM output crosses 0.9 V 9.2 ns after the clock starts to rise for a 34.5 mV input and 11.7 ns for 6 mV, and DOUT follows at 14.0 ns to 15.2 ns and 16.2 ns to 17.6 ns.

Views
-----

The LEF abstract of every cell in ``lef/`` is written by ``habitgrid.abstract`` from the cell's GDS. Each pin takes its direction and use from the port table of its kind of cell in ``habitgrid.ports``. Analog pins are ANALOG, the clock pins CLOCK and the logic pins SIGNAL, so that a digital flow leaves the analog nets alone. Every metal from li1 to met4 that the cell uses is obstructed over the whole cell but for its pins and a window over each pin. A window is the pin widened by 0.1 um, less the drawn metal of each layer between with its spacing, and it is kept only where a square of 0.33 um fits, enough for a via2 or via3 with its enclosure. A router therefore reaches a pin on its own shape from the cell's edge or by a via stack straight down onto it. ``make`` rebuilds every abstract under ``build/lef``, and ``signoff run`` compares it with the committed one. The top cell's pins all lie on its edges.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
     - Layer
   * - VDD
     - INOUT
     - POWER
     - met4
   * - VSS
     - INOUT
     - GROUND
     - met4
   * - INP, INN, IBIAS
     - INPUT
     - ANALOG
     - met4
   * - CLK
     - INPUT
     - CLOCK
     - met3
   * - DOUT
     - OUTPUT
     - SIGNAL
     - met3

``tests/test_ports.py`` checks that every pin of every committed abstract touches the cell's edge on its own layer or has a clear square of 0.33 um above it through every obstruction, and on a drawn case that a window opens where the square fits 10 nm to spare and not where it misses by 10 nm, and that it keeps the spacing of the drawn metal.

The behavioural model ``verilog/integrating_sampler.v`` is written for Icarus Verilog with ``-g2012``. Its ports are those of the schematic in the same order. INP and INN are ``real`` ports in volts and IBIAS a ``real`` port in amperes, VDD and VSS are wires that must stand at 1 and 0, and CLK and DOUT are logic. The model integrates INP minus INN minus OFFSET over the low phase of CLK from RESET_HOLD after the falling edge, when the reset delay chain releases the integrator. At each rising edge DOUT becomes unknown, and DOUT_VALID later it takes the sign of the integral, high when the integral is positive. A rising edge that comes within DOUT_VALID of the one before it takes the place of that edge's decision.

DOUT is unknown before the first rising edge that ends a whole low phase, after a low phase shorter than RESET_HOLD, and after an integral of exactly zero. It is also unknown while a supply is off or IBIAS lies outside the range of the corners, and a low phase that such a spell touches gives an unknown decision. An unknown or floating CLK drops the decision and any decision on its way, and so does a loss of supply or bias.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - DOUT_VALID
     - 1000 ns
     - time from a rising edge to a valid DOUT
   * - RESET_HOLD
     - 90 ns
     - time from a falling edge to the release of the integrator
   * - OFFSET
     - 0 V
     - input offset of the block
   * - BIAS_NOMINAL
     - 20 nA
     - bias current
   * - BIAS_LEAST, BIAS_GREATEST
     - 0.7, 1.3
     - range of IBIAS as fractions of BIAS_NOMINAL, outside which DOUT is unknown

DOUT_VALID is the delay from which the pattern bench reads DOUT. The latch decides within 30 ns of the edge at every corner, as the table under Timing shows, and DOUT follows through the sense inverter, the set-reset latch and the output inverter, but a design that reads DOUT earlier than 1 us after the edge is outside what the rows check. RESET_HOLD covers the release of the extracted top cell, about 70 ns after the falling edge at tt and 85 ns to 90 ns at ss_hot, whose reset start is the latest in the table under Timing. The model has no noise and no offset of its own, and a simulation of mismatch sets OFFSET from the row ``block_offset_sigma``.

``tests/test_verilog_model.py`` compiles the model with the testbench ``verilog/integrating_sampler_testbench.v`` and drives it from a stimulus file, a line per change with the time in ns, CLK, INP and INN, which ``python -m habitgrid.stimulus`` writes from the sources of ``benches/pattern.sp``. The testbench reads DOUT over the pattern bench's window of each bit and prints the same lowest and highest figures. They must fall on the same side of half the supply as those of the pattern bench at tt in the sign-off run of the CI run at commit ffd2fbf, whose log is committed as ``tests/cases/signoff_pattern_tt_vid_6mv.txt``, and all 32 bits agree. With INP and INN swapped in the stimulus all 32 bits must differ. A garbled line or a line cut short stops the testbench with the file and the line number, and so does a missing file.

The tests also take the integral over a low phase against a hand calculation and check the following cases on short testbenches of their own.

.. list-table::
   :header-rows: 1

   * - Case
     - DOUT
   * - input reversed 40 us into the low phase, in both orders
     - the sign of the whole integral
   * - OFFSET 0.1 mV to either side of the input
     - the sign of the input less OFFSET
   * - IBIAS 0.1 nA inside and outside each end of its range
     - decided inside, unknown outside
   * - low phase 89 ns and 91 ns long
     - unknown, then decided
   * - CLK unknown or floating in either phase
     - unknown
   * - supply lost in either phase, before the decision lands, or across a falling edge, and IBIAS out of range within a low phase
     - unknown until the next whole bit
   * - first bit starting with CLK low
     - unknown
   * - two rising edges 500 ns apart
     - unknown until 1 us after the second, then its decision

The same test reads the model's port list and checks it against the schematic's order and against the direction and use of each port in the port table.

The datasheet tables under Results and the plots are described there.

Not run
-------

The density rules are not checked, and the antenna check of ``make antenna`` leaves out poly, which Magic does not check. The behavioural model is compared with the pattern bench at tt only, and not with the ripple, sine or offset benches, and its behaviour under an unknown clock, a lost supply or a short low phase is the model's own, with no bench of the circuit behind it. The abstracts were read by no router, and their pin access is checked by the rule of ``tests/test_ports.py`` only. The plots are drawn by ``make datasheet``, which CI does not run, and the checks of the plot script are tested on cases in ``tests/test_datasheet_plots.py``. The tables of bench figures that are not rows, and the tables of runs other than the named sign-off run, are typed from the runs they name.
