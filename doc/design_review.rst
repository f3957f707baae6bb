Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and who worked concrete cases through it by hand.
A second reading of the plan against the specification added cases 10 to 13.
Each row gives the failing case, how bad it is, what we changed and what shows
it now. A run named here is a ``signoff`` run whose folder is given under
Verification in the README; "pending" means the part is not built yet or the
figure is not met, and the row is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - 1
     - Input-referred noise at ss_hot reached 7.4 to 9.0 uV with Rs = 20 kOhm,
       Rref = Rs/2 and short DAC devices, against 8 uV.
     - high
     - Rs = 16 kOhm, Rref = Rs/4 with Iref = 2 Idac, a reference amplifier of
       5 nV/rtHz or less, resistor-degenerated long-channel DAC units, no
       in-band filter. Built this way the row still misses: 10.09 uV at
       ss_hot, mostly thermal noise of the degeneration resistors and the
       reference amplifier; three attempts are recorded in ``runs/noise.md``.
     - ``noise`` bench at ss_hot, which prints each source's share; ``vref``
       bench start-up at every corner.
   * - 2
     - ``.noise`` with the DAC held steered in has no DC operating point, so
       OTA1 rails and a number is still printed.
     - high
     - ``dac_rtz`` is its own leaf. The integrator runs ``.noise`` with the DAC
       dumped, the DAC and reference current noise is taken into nodes held at
       0.6 V, and the script refuses an operating point with the virtual grounds
       more than 10 mV from 0.6 V or the outputs more than 50 mV from vmid.
     - ``noise`` bench at tt and ss_hot; unit tests of the noise script give it
       virtual grounds 12 mV off or railed, as a DAC held on leaves them, and
       expect a failure.
   * - 3
     - Second-integrator settling was budgeted at tt; at ss_hot bias, gm and
       capacitance all move the wrong way.
     - medium
     - Budget set at ss_hot (time constant 12 ns or less, slewing apart).
     - ``settle`` bench at every corner.
   * - 4
     - Swings follow a1, which spans 0.23 to 0.41 of its typical value times
       1.37; y2 reached 92 % near overload.
     - high
     - Coefficients chosen in scipy at the largest a1 and both supplies up to
       overload, with y1 taken at the ends of the DAC window too (case 12).
       The choice moved to a1 = 0.24 at typical, a2 = 0.25, b1/b2 = 0.6.
     - ``python -m oromixedloop.loop``; ``sine`` bench swings at every corner;
       the model's swing sweep up to overload, with the 0.15 V DAC-edge
       spikes, at every corner (``model`` bench).
   * - 5
     - The ideal loop gives about 85 dB, not 95 dB, so 80 dB has little margin
       and 86 dB is out of reach of this noise transfer function.
     - high
     - Quantization budgeted at 85 dB, clock jitter 10 ps rms or less,
       distortion 95 dB or better.
     - The loop design prints the ideal SQNR (88 dB peak for the chosen
       coefficients); the ``model`` bench prints SNDR with the circuit terms
       at ss_cold and ss_hot (row ``sndr``).
   * - 6
     - The decimator's output Nyquist frequency is the band edge, so SNDR taken
       after it is wrong at both ends of the band.
     - medium
     - SNDR from the bit stream's windowed spectrum with a coherent tone.
     - ``oromixedloop.loop.sndr_db`` and its unit test. The decimator
       (``oromixedloop.decimator``) is checked to 9 kHz, and the model prints
       SNDR after it beside the bit stream's, over 20 Hz to 9 kHz.
   * - 7
     - CI time was not budgeted; about 11,000 whole-loop clocks a run.
     - medium
     - A lean clock block, ``minutes`` on the loop benches, the CPU rate
       measured and written in the README.
     - One ``dc`` run at tt timed on one core; the duration of the whole run.
   * - 8
     - The self-test bench could not fail on a broken tie, never entered test
       mode mid-conversion, started every flop at 0 and drove rst_n.
     - medium
     - TEST_EN raised at an arbitrary phase after 50 clocks, count and pass
       decoded from TEST_SDO and TEST_DONE, the logic from a seeded random
       state with rst_n from a power-on pulse, ties of 30 Ohm or less, and the
       pins held at -0.25 of full scale (case 11).
     - ``selftest`` bench at every corner and with mismatch; the planted
       fault that inverts the tie enable (release bar, ``runs/faults.md``).
   * - 9
     - ``pfet_01v8`` leaves no tail headroom for the PMOS pairs at 1.7 V.
     - medium
     - ``pfet_01v8_lvt`` input pairs in OTA1, OTA2 and the reference amplifier.
     - ``ota1``, ``settle`` and ``vref`` benches at ss_cold.
   * - 10
     - The SNDR row cannot see distortion: the model has no amplifier or DAC
       nonlinearity, and the third harmonic of 3.35 kHz falls outside the band.
     - high
     - The model takes OTA1's DC transfer and the DAC's current against its
       output voltage from block runs at each corner, and reports the worse
       of the 3.35 kHz tone and one at 1.0034 kHz, whose third harmonic is in
       band.
     - ``model`` bench at ss_cold and ss_hot; the planted fault of the adder
       (R2 of three units) moves ``sndr`` below 80 dB.
   * - 11
     - With +0.25 of full scale on the pins, a dead test mode still counts
       about 159 and passes, because the stimulus equals the expected answer.
     - high
     - The pins hold -0.25 of full scale in the self-test bench: a dead test
       mode counts about 96, open ties about 128 and a working circuit about 158.
     - ``selftest`` bench.
   * - 12
     - y1 peaks inside the period, 0.6 a1 beyond the sampled values, so
       coefficients that fit on samples reach about 15 to 85 %.
     - medium
     - The loop design takes y1 at both ends of the DAC window as well as at the
       samples.
     - ``oromixedloop.loop`` and its unit test of the window extremes; the
       transistor ``sine`` bench takes the continuous waveform.
   * - 13
     - The input common mode was not specified, and an unbuffered vcm could not
       hold the test ties: 30 mV of source offset pushes 113 uA into it.
     - high
     - The pins are specified DC-coupled at 0.6 V within 30 mV, vcm is
       buffered in ``vref_vi`` for 150 uA either way, and the ``dc`` and
       ``selftest`` benches also run at 0.57 V and 0.63 V.
     - ``vref`` bench ``vcm_shift_mv``; rows ``ones_density_input_cm`` and
       ``selftest_input_cm``.

Review of the first landing
---------------------------

The netlists, benches, measurement code and the waveforms of a clean-clone CI
run of commit c3ab535 were read again, with scratch simulations on the
schematic. The cases below are numbered as that review numbered its findings.
"The CI run" is ``.ci/run`` in a clean clone of commit 85c7975, recorded in
``runs/signoff.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - L1
     - The loop decks took wrong decisions: 12 of 256 at tt and 23 at
       ff_cold against the adder's sign, up to 28 mV. A 0.5 ns time step
       settled the whole delay line at once, so the retiming flop kept the
       previous decision.
     - high
     - reltol 3e-4 with ``.option bypass=1`` and a 20 ns ceiling, chosen
       against reltol 1e-4 references; since the clock source's breakpoints
       cap the steps at the comparator's edge, reltol 3e-4 with trtol 23, a
       5 ns ceiling and breakpoints every 0.25 ns through both clock edges,
       which also keep the retiming flop from flipping inside a step
       (``runs/decisions.md``). Every loop run
       prints ``wrong_decisions`` against an adder difference of more than
       1 mV at the comparator's edge.
     - Rows ``decisions_*`` at every corner, in mismatch and at both input
       common modes; unit tests of ``wrong_decisions`` (known answer, swapped
       sign, swapped edge, missing clock).
   * - L2
     - ``.noise ... dec 10 20 10k`` stops at 7,962 Hz, so the row read
       10.09 uV where the full band gives 10.93 uV.
     - high
     - The bench writes every device's density and ``oromixedloop.noise``
       integrates over exactly 20 Hz to 10 kHz.
     - Unit tests with a known resistor through a flat and an integrating
       gain; ``noise`` bench.
   * - L3
     - The reference, bias-branch and diode noise reached every DAC unit
       through its gate lines (7.0 uV at ss_hot).
     - high
     - Pseudo-resistor filters onto MIM capacitors on the ibdac, vbn and vbnc
       lines, bypassed while rst_n is low and released slowly after it
       (``runs/noise.md``, attempts 4 to 6). The row reads 6.06 uV at ss_hot
       with both cells extracted (``signoff/core.toml``).
     - ``noise`` bench at every corner with its shares; drift of the filtered
       lines printed by every loop run.
   * - L4
     - The DAC's sink cascode had 22 mV over Vdsat at ss_hot.
     - medium
     - A stronger vbnc bias and an uncascoded NMOS diode give the cascode
       92 mV of margin at ss_hot on the schematic (attempt 6).
     - ``noise`` bench prints the units', cascodes' and switches' Vds from the
       nets at every corner.
   * - L5
     - The vref bench loaded the reference with plain diodes, and Idac
       overshot and settled later with the real blocks.
     - medium
     - The bench loads the reference with the real DAC, integrator1 and
       integrator2, takes start-up on the DAC's current with the final value
       from a later quiet window, prints Idac's power-up overshoot, and probes
       the vcm buffer's loop with a Tian probe on a new vcmfb pin.
     - ``vref`` bench rows ``vref_startup``, ``vref_overshoot``, ``vcm_load``
       and ``vcm_buffer_pm``; unit test of a 3 us time constant that must fail.
   * - L6
     - 512 sine clocks are 0.67 tone cycles, so the negative peak was never
       reached.
     - medium
     - The tone starts at 44 degrees, which puts both peaks inside the
       counted clocks.
     - ``sine`` bench swings; unit test of the sine post script.
   * - L7
     - No bench timed the clock path, and the phase lines had no wire load.
     - medium
     - Timing bench with estimated wire loads on the clock and phase lines,
       now also in the modulator. It found the bottom plate first by only
       0.16 ns at ff_cold; one more delay cell in each early-to-late chain
       gives 0.45 ns.
     - Rows ``timing_*`` at ss_cold and ff_cold; ``oromixedloop.timing``
       unit tests.
   * - L8
     - The DAC edges kick y1 by up to 150 mV, which the loop's swing design
       did not count.
     - medium
     - The loop design adds a 0.15 V spike to y1 at every window edge; the
       choice stays a1 = 0.24, b1/b2 = 0.6.
     - ``oromixedloop.loop`` unit test of the spike.
   * - L9
     - An ideal 0.1 Ohm tie in the reference, self-test bridges at fixed
       levels, unloaded tester pins, and a clock that swung fully while
       vddd ramped.
     - low
     - The tie is the kit's metal resistor, the bridges take the corner's
       supply, TEST_SDO and TEST_DONE carry 5 pF, and the clock reaches the
       modulator through a buffer on vddd.
     - ``selftest`` and loop benches.
   * - L10
     - Measurements that could not fail: the start-up window, the loop tool's
       default, ``choose()``, the sine path and the DOUT edge.
     - high
     - Start-up from a later quiet window; the loop tool's default is 2^17
       clocks; ``choose()`` takes the worst supply.
     - Unit tests with unequal rows in both orders, a -3 dBFS sine through
       the sine post script at 1.7 V, and a DOUT read at the wrong edge.
   * - L11
     - A clock cost 1.6 s of CPU, mostly set by the clock block.
     - medium
     - The simulator settings were chosen for correct decisions at about the
       old cost. The clock block was not trimmed. With the model bench's dc
       deck beside its block decks, CI took 55.3 minutes in the run of
       e35c33b (``runs/signoff.md``), against the specification's aim of
       30 minutes, which stays on the pending list (ci_time).
     - CI time in the README.
   * - L12
     - ``.ci/run`` installed into the first python3 on PATH.
     - medium
     - A virtual environment under build/ with only numpy and pytest.
     - The CI run.
   * - L13
     - Documents cited a deck no commit held, and attempt folders under
       build/.
     - low
     - The plot note, the README's CPU figures and ``runs/noise.md`` were
       corrected; every noise attempt from 4 on has its patch.
     - ``runs/noise.md``.
   * - L14
     - At reltol 1e-3 with a 20 ns ceiling the retiming flop's output
       flipped inside single steps at the clock edges (22 of 28 loop runs
       of the CI run of ac2c729, up to 10 a run); the self-test logic took
       the flipped bits, and one mismatch count read 155 against 159.
     - high
     - A 5 ns step ceiling and clock-source breakpoints every 0.25 ns
       through both clock edges (``runs/decisions.md``).
     - ``dout_glitches`` in every loop run and rows ``glitches_*`` at 0 in
       the same runs as ``decisions_*``; unit tests of the count (known
       answer, a DOUT retimed on the wrong edge, a missing clock).

Review of the second landing
----------------------------

The netlists, layout scripts, model, logic, datasheet and run folders of a
clean-clone CI run of commit 520de03 were read again, with scratch
simulations on the schematic. In the cases below fs_hot_low and ff_hot_low
are fs and ff at 1.7 V and 85 C with resistors and capacitors low; ff_hot_low
is now the fifth sign-off corner, ff_hot, in both configurations. Figures
name their runs in ``runs/crossings.md``, ``runs/noise.md`` and the design
notes. Cases 24 and 29 are only partly built, and the parts still missing
are on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - 20
     - OTA1's lvt input pair left saturation fast and hot at 1.7 V (134 mV
       against 150 mV of Vdsat at ff_hot, 76 against 181 mV at fs_hot_low,
       where the gain fell to 35.3 dB).
     - high
     - The pair's wells moved to vdda, the first-stage loads went to
       W = 150 um so that d1 sits lower, and the second-stage tail's mirror
       went to four times its W/L. The gain is 72.2 dB at fs_hot_low
       against 75.9 dB at tt.
     - ``ota1`` bench rows ``ota1_pair_margin``, ``ota1_tail1_margin`` and
       ``ota1_tail2_margin`` (50 mV or more) at the five corners; the same
       rows and ``ota1_gain_crossing`` at the seven corners of
       ``make crossings``.
   * - 21
     - The vcm buffer's pull-up sat in triode at ff_hot and fs_hot_low, so
       vcm moved 7.57 mV for 150 uA.
     - high
     - The pull-up is W/L = 8 on a diode of its own, and the output PMOS is
       L = 1. vcm moves 3.16 mV at ff_hot.
     - ``vcm_load`` at the five corners and at every crossing; the ``vref``
       bench prints the pull-up's margin.
   * - 22
     - The DAC's filtered bias lines drifted over every dc run, and at ff_hot
       the reset bypasses were still opening 100 us after rst_n.
     - high
     - Two causes were found. Device bypass in the loop decks reused stale
       device charges on lines held only by junctions, and the bypass release
       ran from ibdac. The loop decks now run without device bypass, and each
       bypass gate has an RC of its own from rst_n. Pumping through the units
       was found below 0.23 fA. The drift over a dc run fell to 0.04 mV or
       less at tt.
     - ``lines`` bench: each line held at and around its diode's voltage
       with the DAC switching, rows ``lines_idac_settled``,
       ``lines_idac_capture`` (Idac within 0.5 %) and ``lines_release``
       (17 us or less) at every corner; ``drift_*`` rows in every sine, dc
       and self-test run.
   * - 23
     - ``.noise`` left out the junction conductance that sets each filtered
       line's impedance, and the noise record claimed the figure erred high.
     - high
     - The P line's bypass is a minimum device. The noise bench injects a
       current into each line, reads its conductance and its gain to the
       output, and adds 4kTG as its own share. The record is corrected. The
       row reads 6.74 uV at ss_hot on the schematic and on the extracted
       cells, with the DAC margins of case 28 counted.
     - ``noise`` bench share ``noise_lines_uv``; unit tests of the share.
   * - 24
     - The only check of the model against transistors, ones density over
       256 clocks, cannot fail on what sets SNDR.
     - high
     - Partly built. The dc run fits the first integrator's DAC step clock
       by clock (``a1_dac``, with its residual). The fits of a2, b1/b2 and
       the loop's order, their rows and a planted fault are not built yet.
     - ``a1_dac`` in every dc run and the row ``a1_extracted`` in
       ``signoff/core.toml``; the rest is pending (``model_fits``).
   * - 25
     - The self-test count depended on the driver of the pins (152 with
       50 Ohm a leg at 0.63 V).
     - high
     - Series switches at the virtual-ground end of each Rs open in test
       mode, and the Rs ends and virtual grounds are held at vcm. The pins
       see 16 kOhm to vcm, and the count read 160 with 50 Ohm, with the
       pins undriven and at ff_hot.
     - Rows ``selftest_count_stiff_source`` and
       ``selftest_count_undriven`` with their decision and glitch rows; the
       planted fault that inverts the isolation enable (count 129 at tt,
       ``runs/faults.md``).
   * - 26
     - The 86 dB stretch read met on one noise seed.
     - medium
     - At each slow corner the model runs the -3 dBFS tones with eight noise
       seeds, prints their mean and least, and gives the least to the SNDR
       rows; at ss_hot the worse tone read 85.89 to 86.40 dB over the eight,
       mean 86.13 (model bench at ss_hot with the code of commit 9a54943), so
       the stretch row reads missed.
     - Rows ``sndr`` and ``sndr_stretch`` on the least; tests of the least
       and the mean in ``tests/test_model.py``.
   * - 27
     - The drawn integrator had 4.49 pF from vgp to fbn beside Ci (a1 4.2 %
       low on extraction) and no dummy Ci columns.
     - medium
     - Magic counted the top plate's metal4 over the bottom plate's metal3
       in every MIM unit (79 fF a unit at the generator's full contact
       coverage). The units are drawn at 2 % contact coverage, the top
       plates leave along the bottom edge and the bottom plates along the
       top, and a vss dummy column stands at each end. vgp to fbn is now
       318 fF, and the extracted a1 is 0.45 % below the schematic's.
     - Row ``a1_extracted`` (within 1 %) in ``signoff/core.toml``, from its
       extracted dc run.
   * - 28
     - The DAC's sink cascode had 62 to 67 mV of margin against 80 mV dips
       of the virtual ground, and the vbpc sink was in triode at ss_cold.
     - medium
     - 30 mV moved from the sink units to the cascode, and the vbpc diode's
       resistor was shortened. The worst margins are 14 mV for the cascode
       on DAC edges at ff_hot and 15 mV for the vbpc sink at ss_cold.
     - ``lines`` bench rows ``dac_sink_cascode_edge``, ``dac_sink_unit``,
       ``dac_source_unit`` and ``dac_vbpc_sink`` at every corner.
   * - 29
     - The datasheet mislabelled the extracted figures and omitted what an
       integrator needs.
     - medium
     - Partly built. The datasheet states what the input pins may see in
       conversion and in test. Labels from the decks, the drawn areas, a
       benched reset time, supply currents, DOUT's load and the clock
       input's levels are not built yet.
     - Pending (``datasheet_integration``).
   * - 30
     - The model bench stopped each of its ngspice runs after 10 minutes of
       wall time, so on a loaded machine sndr and model_agreement gave no
       value.
     - high
     - The bench sets no limit by seconds; signoff's bench ``minutes`` (75)
       is its only time guard, and its CPU is counted per ngspice process.
       In the CI run of 5a41914 the model bench ran at the five corners
       beside the other benches, with a load average of 8 to 10 on the eight
       cores, and gave every figure.
     - The CI run of 5a41914 (``runs/signoff.md``);
       ``test_ngspice_counts_each_run_alone`` in ``tests/test_model.py``.
