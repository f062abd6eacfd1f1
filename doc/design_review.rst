Design review
=============

Two readings of the plan found the cases below: the first, before design work, by reading and hand calculation, the
second by reading the plan against the specification; neither simulated anything. The table keeps each failing case,
its severity, the fix and the test or run that covers it. Where a covering run has not been made yet, the entry says
so, and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A successive-approximation search truncates, so the calibrated error runs from one step low to zero.
       At the fast corner a step is 1.85%, and with the comparator offset at its budget the output reaches 9.68 uA.
     - serious
     - A half-step cell of inom/124 joins the output when CAL falls. The step is inom/62, the search law is
       0.75 + (code - 0.5)/62 and the output law is 0.75 + code/62.
     - ``trim`` bench (step and span rows), ``startup`` at every corner with 10 mismatch samples, and the logic
       testbench around the model (tests/logic), which sweeps the raw current over two steps in 0.1-step increments
       in both directions around ten codes and holds the calibrated output within half a step. That sweep found the
       search a code off near the thresholds of bit 3 while RCAL settled for 4.9 time constants; the strobe now
       leaves on the falling clock edge (doc/design_notes.rst, Settling of RCAL at the strobe).
   * - R2
     - The model row compares two quantised results, which can differ by a whole code.
     - serious
     - The model is judged at the code that the transistor search found, through OVR_CODE, and the project row
       ``model_search`` holds its own search within one code.
     - The ``model`` bench at every corner (rows ``model_agreement`` and ``model_search``), and the logic
       testbench's model-search case, which moves the model's raw current 0.1 % either side of eleven thresholds of
       the search and checks that the code follows by exactly one.
   * - R3
     - A Vint taken from an NMOS threshold tracks 2 abs(Vtp) only when both device types move together, and
       drifts by several hundred ppm/K at the sf and fs corners.
     - serious
     - Vx is the abs(VGS) of an hv PMOS in its own well plus a resistor-defined term, and Vint = G Vx.
     - ``vref`` in circuits/vref.spice. The sf and fs runs of ``tc`` and ``startup`` outside CI are listed in
       doc/design_notes.rst once made.
   * - R4
     - Headroom in the Vint domain is set by X = Vint - 2 abs(Vtp), not by Vint. A plain four-transistor NMOS
       cascode is 0.07 to 0.12 V short at every corner.
     - serious
     - Low-voltage NMOS cascodes with their own bias under Vint, and S5 near 4 S6 so M8 needs about X/3.
     - ``branch`` bench rows ``headroom`` (at least 0.1 V at every corner) and ``core_i1_tracking`` and
       ``core_i2_tracking`` (within 1%).
   * - R5
     - i2_gen on rsil runs in moderate inversion, so the ideal TC equation sets X about 190 ppm/K off.
     - serious
     - The Vint tap is set from the TC equation with the temperature exponents of I1 and I2 that the block
       benches measure at -40, 27 and 125 C.
     - benches/core_dc.sp prints the exponents; ``tc`` at every corner holds the result.
   * - R6
     - The drift budget had no room for core mismatch, whose 1.35 mV loop offset at 3 sigma gives about 55 ppm/K.
     - serious
     - Core devices of at least 400 um2 and a drift budget of 160 ppm/K that carries 50 ppm/K for mismatch.
     - A ``tc`` row with 10 mismatch samples at tt is not run yet and stands in ``signoff/pending``.
   * - R7
     - A 1 ms supply ramp with the clock running costs about twelve start-up runs.
     - serious
     - ``slowramp`` holds POR_N low and the clock static, since reset already gives code 16.
     - ``slowramp`` at every corner.
   * - R8
     - The trim reach of 8.05 to 13.5 uA and the spread before calibration were not budgeted.
     - moderate
     - A spread budget keeps the code-16 current plus 3 sigma inside the reach at every corner.
     - ``startup`` with 10 mismatch samples at every corner (rows ``iout_mismatch`` and ``spread_stretch``).
   * - R9
     - The level shifters' worst case (ss, -40 C, VDD 3.6 V, VDDD 1.08 V) is not a sign-off corner.
     - moderate
     - level_up is sized at that point with twice the needed drive.
     - Row ``level_up_slow`` at the slow corner with VDD at 3.6 V and 10 mismatch samples.

Second review
-------------

The plan was read once more against the specification. Both cases held and were fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - POR_N releases with OVR high, DONE rises after the wait, and OVR is then lowered. A sequencer that stays in its
       done state returns to code 16, never calibrated, with DONE still high. Raising OVR during the search and
       lowering it later leaves a partial code in the same way.
     - serious
     - When OVR falls and no search has completed since reset, DONE falls and the full wait and search run again.
       After a completed search the latched code is restored and DONE stays high. An override raised during the
       wait or the search drops the partial code.
     - The sequencer testbench (``logic`` bench) runs the plain override, both orders of the first case and the
       override raised at four points of the search and just after the last decision; row ``override_release``
       counts the failures met in those cases, and rows ``logic_bench`` and ``logic_reset`` hold the whole bench.
   * - S2
     - Every bench tied VTRIM to one tap and the plan gave no nominal code, order or step, so a reversed decode or an
       open tap passed. A low tap also moved the raw current towards the lower end of the trim reach.
     - moderate
     - Code 2 is nominal, code 0 lowest and code 3 highest, each step about 0.6% of Vint (13.3 to 13.7 mV on the
       schematic at tt, slow and fast, row ``vint_trim_step`` of ``.ci/run`` on a clean clone of commit cf41841). The
       nominal tap was set from the drift runs, which also centred the raw current at tt near 10 uA, so the end taps
       keep the raw current inside the reach at every corner.
     - ``branch`` prints Vint at all four codes at every corner (row ``vint_trim_step``), and ``startup`` runs with
       VTRIM at 0 and 3 at every corner (row ``iout_end_taps``).

Review of the first circuit
---------------------------

The first whole circuit was read as netlists and start-up waveforms at tt and slow, and run from a clean clone at a
checkout path with capital letters.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - From a checkout at a path with capital letters, ``make startup`` printed an output of 7.56 uA at code 0 and
       exited 0, and every ``tc`` run under ``signoff run`` lost the sequencer, because ngspice lowercases the deck
       and the compiled design's path reached Icarus in lower case.
     - serious
     - The project's deck writers (scripts/ngrun.py and benches/tc.py, through one shared inliner) copy the compiled
       design into the run folder and name it there by a lowercase relative path.
     - tests/test_checkout_path.py copies the project to a path with capital letters, checks the inliner's output and
       runs a whole-circuit deck with the override raised, which must read the override code. It fails on the code
       before the fix.
   * - F2
     - A make target piped the runner into ``grep``, whose status make took, so a failed run printed its figures and
       exited 0.
     - serious
     - Recipes run under ``bash -o pipefail``, and scripts/ngrun.py prints figures (``--figures``) only after the run
       has passed.
     - tests/test_checkout_path.py runs ``make startup`` on a stand-in whose run fails, which must exit non-zero and
       print no figure.
   * - F3
     - Nothing showed how settled V(RCAL) is at the first decision, while it overshoots past 1.4 V after the ramp
       and the drawn core adds capacitance to the core loop.
     - moderate
     - ``startup`` prints the change of V(RCAL) over the microsecond before the first strobe, against its value there.
     - Project row ``rcal_settling`` (at most 0.2%, the settling budget) at every corner. The measurement has a known
       answer in tests/test_measurements.py.
   * - F4
     - ``vint_loop`` loaded Vint with a diode-connected PMOS at about 10 uA and 2 pF, not with its next stages.
     - moderate
     - ``vint_loop`` loads Vint with i1_gen and the core, with i2_gen and out_dac behind them as in the circuit. A
       second copy of the loop keeps the earlier, heavier stand-in load, and the bench prints the worse margin.
     - Row ``vint_phase_margin`` at every corner.
   * - F5
     - The start-up rows did not show that a dead state is caught.
     - moderate
     - Planted fault tests/faults/vref_startup_open.patch, a misspelt net that leaves the vref start-up injection on
       a floating node. The fault showed that a dead reference at tt still gave 11.99 uA, inside the range of
       ``slow_ramp_start``, so ``slowramp`` now prints Vx after the ramp and a project row holds it.
     - The fault fails ``slow_ramp_start`` at slow and the project row ``slow_ramp_reference`` at tt and slow. At fast
       the reference starts through leakage at 125 C without its injection, with the same output and Vx as the
       circuit without the fault, so it is caught at two corners of three (doc/design_notes.rst).
   * - F6
     - The comparator was judged at tt only, and its power-down had no figure.
     - moderate
     - Offset rows at the slow and fast corners, and a figure for the supply current with the enable low.
     - Project rows ``comparator_offset_corners`` (30 samples each at slow and fast, sigma at most 3 mV) and
       ``comparator_power_down`` (at most 0.1 uA at every corner).

Review of the layout, model and logic plan
------------------------------------------

The plan's sections on layout, model, logic and the datasheet were read against the specification and the circuit as
built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The layout plan left out mf. Drawn with four PMOS, LVS reports a device mismatch, and without mf node c has
       no current.
     - serious
     - layout/sqrt_core.py draws every device of the subcircuit, mf included.
     - LVS of the drawn core in ``signoff run signoff/sqrt_core.toml``.
   * - M2
     - ``branch`` read the core's devices by name, which the extracted netlist renumbers, so the run would be void.
     - serious
     - Benches read the core's currents through 0 V sources at its ports, and its devices' operating points from
       replicas biased by the node voltages of the nets that the layout labels (benches/core_probe.inc).
     - ``branch`` on the extracted core at every corner (rows ``headroom``, ``core_i1_tracking``,
       ``core_i2_tracking``).
   * - M3
     - The drawn core's configuration needed a locked limits file of its own name.
     - moderate
     - signoff/sqrt_core.limits.toml is copied unchanged from the locked set and included by signoff/sqrt_core.toml.
     - ``signoff run signoff/sqrt_core.toml`` (its lock check).
   * - M4
     - The model's equations mixed Celsius and kelvin, so a term (T/T0)^(-m1) at -40 C was a negative number to a
       fractional power.
     - moderate
     - model/jointroot_model.sv takes its temperature in kelvin, and every temperature term runs against
       T0 = 300.15 K.
     - The ``model`` bench at slow (-40 C), and tests/test_model.py, which runs the model's equations in Icarus at
       -40, 27, 60 and 125 C against values worked out in the test.
   * - M5
     - The model could not scale draws of R and Vr, and in moderate inversion I2 follows R^(-p) with p between 1
       and 2.
     - moderate
     - The bench fits p from i2_gen at res wcs, typ and bcs against a copy of its resistor, and the model splits
       Vint0 into the reference PMOS's VSG and the resistor term Vr, which a draw scales.
     - The ``model`` bench (p of 1.62, 1.69 and 1.55 at tt, slow and fast in ``.ci/run`` on commit 215ba8b),
       tests/test_model.py (draws of R, Vr and the core offset against their laws), and ``make model-yield`` (1,000
       draws at each corner, every one calibrated within 9.7 to 10.3 uA, on commit b57d341).

Review of the trim and cascode plan
-----------------------------------

The plan's later work (second-temperature trim of Vint, cascode bias that follows the devices, more drawn blocks
and the CPU time after the trim) was read against the specification, the circuits as built and the measured
results, by hand calculation from the model's fits at tt and slow. No simulation was run in the reading. T2 and
T3 are covered since the cascode bias that follows the devices was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A linear trim rule moved VTRIM the wrong way. X rises with temperature, so a step up in Vint lowers the
       27 to 125 C slope, and a part 47 ppm/K high went to code 5 instead of 11.
     - serious
     - The code comes from the tester's table (doc/records/trim_table.csv), generated from the model at tt by
       ``make trim-table``, which sends high slopes above code 8 and low slopes below it.
     - tests/test_trim_table.py (a slope too high goes above code 8 and one too low below it, and garbled or
       missing tables are refused), the trim stage of ``tc`` on a stand-in with a known answer in
       tests/test_measurements.py, and the trimmed drift rows.
   * - T2
     - A replica cascode bias fed by Io has a dead state, since the core has no start-up leg.
     - serious
     - Each replica is fed from a copy of I1 or I2 out of i1_gen and i2_gen (ports b1, b2 and b3 of the core), and
       never from the mirror that it biases.
     - ``slowramp`` and ``startup`` at every corner, with mismatch samples, on the changed core and generators
       (``.ci/run``, README.md).
   * - T3
     - In an input mirror the sink's and the cascode's margins add up to about 0.26 V at ff and 125 C, whatever
       the gate bias, so a 0.15 V target can't be met.
     - serious
     - The target is at least 0.1 V at every corner and crossing, with the replica sized for an even split at fast.
     - Row ``headroom`` at every corner and VTRIM 0, 8 and 15, row ``headroom_fast_cold``, and ``make crossings``
       (doc/design_notes.rst, Crossings after the cascode bias).
   * - T4
     - The trim stage would have taken CI past 30 minutes.
     - serious
     - The trim is a second stage of ``tc`` that reuses its calibration and its 27 and 125 C points, and the drift
       points got cheaper: VDDD up before a 1 us supply ramp and a bench clock that stops after DONE.
     - The CPU time of one ``tc`` run (about 330 s with the trim stage, against about 285 s for the drift alone on
       the former decks) and of the whole ``.ci/run`` on clean clones (28 min 38 s wall on 8 cores and 10502 s of
       CPU on commit 9d8932a, 27 min 57 s on 1a409c9, and 31 min 20 s on 8481085 with the drift bench listed first;
       28 min 51 s and 10775 s on f4b3f0b with the drawn core and i1_gen), in README.md, and the drift points over
       every process and mismatch samples of ``make drift-sweep`` (doc/design_notes.rst).
   * - T5
     - The residual after trim was up to two steps, because code 8 sat one step from the nominal part's box optimum
       and the 27 to 125 C slope weights an offset error and a trim step differently.
     - moderate
     - Code 8 is placed at the box optimum of the typical part, and the table gives the code of least box drift on
       the model for the measured slope.
     - ``tc`` at tt on the extracted core at VTRIM 7, 8 and 9 (63.1, 54.1 and 61.7 ppm/C, doc/design_notes.rst,
       Placement of code 8), ``make model-trim`` (drift after the trim over 1,000 draws at each corner), and the
       trimmed drift rows ``drift_trimmed`` at every corner and ``drift_trimmed_mismatch`` on ten samples at tt.
   * - T6
     - Eight steps down at slow left a -3 sigma part below the calibration's reach.
     - moderate
     - scripts/trim_table.py clamps the table's code so that the search code expected after the trim stays within
       1 to 30.
     - tests/test_trim_table.py (clamped cases at both ends), and ``make model-trim``, which counts the parts that
       the clamp limits at each corner (0, 7 and 1 of 1,000 at tt, slow and fast on commit c0ed161).
   * - T7
     - Lowering OVR after a search restored the code latched before VTRIM moved, about 5% off at the end codes.
     - moderate
     - The procedure pulses POR_N after programming VTRIM, and the part searches again.
     - The logic testbench's two cases (the latched code returns when the override falls, and a POR_N pulse
       after a change runs a new search), and the trim stage of ``tc``, whose second calibration pulses POR_N with
       the override raised and lets the search run.

Review of the headroom, area, drawn-block and power-down plan
--------------------------------------------------------------

The plan's sections from the cascode bias that follows the devices to the CPU time were read against the
specification, the circuits as built, the design notes and the kit's model cards, by hand calculation. No
simulation was run in the reading. P3, P4 and P6 are built with the power-down mode and the drawn DAC.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The area of i2_gen went to its PMOS ratio pair, whose error reaches I2 only 0.6 %, while the NMOS mirror
       passes about 2.2 times its error to I2. A wider pair at kept length would also lower I2 by about 30 % and
       the raw current at slow below the calibration's reach.
     - serious
     - Four times the area at the same W/L goes to i2_gen's NMOS mirror (mna, mnb, 8u/20u) and to its output copy
       (mpo, 29u/20u); the ratio pair keeps its size.
     - The attribution bench with 30 samples at -40, 27 and 125 C on the new devices, which also varies the
       ratio pair, the NMOS mirror, the output copy and the resistor of a copy of i2_gen one group at a time
       (doc/design_notes.rst, Attribution on the larger devices), and the raw current of every ``startup`` run.
   * - P2
     - Wider core sinks at kept length move toward weak inversion and take about 50 mV off the sum of the sink's
       and the cascode's margins at ff, 3.6 V and 125 C.
     - serious
     - The seven sinks are 8u/20u, four times the area at the same W/L.
     - Row ``headroom`` at every corner and VTRIM 0, 8 and 15, row ``headroom_fast_cold`` and ``make crossings``.
   * - P3
     - The start-up pull-ups of vref and i2_gen would conduct in power-down and fight the parked gates.
     - serious
     - A series PMOS in each pull-up, off while EN is low, and each start-up node clamped to VSS.
     - Rows ``power_down_current_typical`` and ``power_down_current`` (``power_down``, EN low from reset) and
       ``wake_time``, ``wake_code_kept`` and ``en_start_iout`` (``wake``, the start-up from EN) at every corner, and
       the fault ``vint_reg_park_open``, in the ``.ci/run`` named in README.md; doc/design_notes.rst, Parks and
       start-up legs.
   * - P4
     - A code that was never searched would be kept across a power-down.
     - serious
     - Only a search completed with EN high sets the searched flag, and a wake-up without it searches again.
     - The logic testbench's 20 power-down cases (EN low when POR_N releases, EN falling mid-search at six edges,
       EN toggled after DONE, EN with OVR high, POR_N during power-down), row ``logic_bench``, and the ``wake``
       rows, whose first search runs from EN after EN was low from reset; doc/design_notes.rst, Sequencer
       decisions near a power-down.
   * - P5
     - Stopping the clock after DONE alone would not keep CI within its time with the new rows.
     - minor
     - The start-up window ends 5 us after DONE, and ``line`` and ``startup`` stop their clock two periods after
       DONE.
     - One run of each deck before and after at tt, slow and fast (doc/design_notes.rst, Start-up and line
       windows), and the CPU time of each bench in README.md.
   * - P6
     - The DAC's array count was wrong: out_dac holds 169 unit devices.
     - minor
     - All 169 unit devices go into one common-centroid array with dummies.
     - signoff/out_dac.toml (DRC, LVS, row ``dac_step`` on the extracted DAC alone, fault ``out_dac_track_slip``)
       and the whole-circuit rows ``dac_step``, ``dac_span_low`` and ``dac_span_high`` on the drawn DAC.
