Design notes
============

Each entry records a design failure met while building the circuit and its drawn core: where it showed, why, and
what changed.
Bench names refer to the decks in ``benches/``.

Vint generator
--------------

Vx line sensitivity
   In ``vint_dc`` at tt, Vx moved 7 mV from 3.0 to 3.6 V (16 mV on Vint, about 2% of X). The beta-multiplier
   device xmn2 had its drain on the PMOS mirror, which follows VDD, and drain-induced barrier lowering moved its
   current. An NMOS cascode with its gate on vx now holds that drain, and Vint moves 1.4 mV over the supply range.

Start-up leg current
   The first start-up pull-up (0.5u/20u with its gate on VSS) drew 2.3 uA at tt and left the injection device half on.
   The pull-up is now one 0.5u/200u device with its gate on vx, which draws about 0.1 uA once the reference runs and
   leaves the injection device off.

Start-up leg stack
   A stack of four 0.5u/50u devices in the start-up leg left its inner nodes nearly floating during the supply ramp,
   where the model drove one of them several volts below ground. ``branch`` at tt then stopped with a time step too
   small. One long device replaced the stack.

Regulator phase margin
   The first Vint loop had 52 degrees at tt in ``vint_loop``. A mirror pole near 3.6 MHz and the divider's tap
   resistance against the pair's gate capacitance both cost phase. A smaller mirror, a larger Miller capacitor with a
   nulling resistor, and a feed-forward capacitor across the upper divider section give 75.8 to 84.3 degrees.

Reference mismatch
   With 20u/2u devices in the beta multiplier and in the regulator pair, Vint had a sigma of about 11 mV over 8 seeds
   at tt. The multiplier's offset reaches X multiplied by about 8 (twice R3b/R3a times G). Four times the area brought
   the sigma to about 3 mV.

Square-root core and generators
-------------------------------

Input cascodes at the fast corner
   At ff and 125 C the low-voltage cascodes of the I1, I2 and Io mirrors had 0.054 to 0.078 V of margin in
   ``core_dc``. Their bias resistors were rppd, whose drop stayed while VGS fell at hot. Bias resistors on rhigh,
   whose resistance falls as the device VGS falls, give at least 0.117 V.

i2_gen cascodes at the fast corner
   The PMOS cascode had 0.027 V and one NMOS cascode 0.043 V of margin at ff and 125 C, for the same reason. Its two
   bias resistors moved to rhigh and both margins are now above 0.13 V.

Loop ringing in the core
   A 100 nA step into the M2 drain overshot Io by 38% at tt, because neither the M2 drain nor the common-source node
   set a dominant pole. A 2.4 pF MIM capacitor from Vint to the M2 drain brings the overshoot to about 1.5%.

Curvature of the output current
   With Vint held constant in ``core_dc``, the best box-method drift over -40 to 125 C is about 137 ppm/K at every
   corner. I2 from the beta multiplier in moderate inversion is curved, and the product I1 I2 keeps part of the
   mobility's curvature. This is open and is the largest part of the drift budget.

Start-up edges stalling the time step
   ``startup`` at ff and in two of ten mismatch samples at tt stopped with a time step too small near the end of the
   supply ramp. The beta multipliers of vref and i2_gen start by a regenerative step on their PMOS mirror gates, and
   those nodes had almost no capacitance. A MIM capacitor from each mirror gate to VDD and one on the start-up node of
   vref slow the step to a few hundred nanoseconds.

Spread before calibration
   The stretch row ``spread_stretch`` (8.5 to 11.5 uA at code 16) was missed in 8 of 30 mismatch runs, worst 12.30
   uA at fast, in the ``.ci/run`` of commit cf41841 on the schematic core, with the nominal raw current at 9.10,
   10.08 and 11.63 uA at slow, tt and fast. On the extracted core (``.ci/run`` of commit 688ef10) it is still missed
   in 8 of 30, worst 12.135 uA. Most of the spread is the absolute value of the rsil resistor, which the output
   follows as 1/R. As an attempt to centre it, the out_dac input diode was widened from 12 to 12.5 units, which
   lowers the raw current by 4% at every corner. ``signoff sim`` of ``startup`` with its 10 mismatch samples at fast
   and slow then gave 2 runs outside at fast (worst 11.83 uA) and 1 at slow (8.46 uA), so the row is still missed.
   The change was not kept, because the trim reaches 10 uA only from 8.05 uA of raw current, and the lowest slow
   sample would come within 5% of that instead of 9%. A spread inside 15% needs a smaller spread of R or a second
   resistor type, not a shift. With the five drawn blocks the row was missed in 3 of 30 runs, all at fast, worst 11.825 uA (``.ci/run``
   on commit fac0c35). A third attempt lengthened each rsil stripe of i2_gen from 105 to 108 um, in the schematic
   and the drawing, for 2.9 % more resistance and about 2.8 % less raw current: at fast the nominal part gave 11.23
   uA and eight of the ten samples 11.10 to 11.59 uA, sample 6 still above 11.5 uA, while two samples ran past the
   5 minute time-out under a load of three other sweeps (``signoff sim``, 2026-12-26). The change was not kept.

Cascode bias that follows the devices
   The input cascodes of the core's three mirrors took their gate bias from an rhigh drop, which follows the
   resistor corner and not the devices, and left 0.037 to 0.092 V at three crossings and at fast below code 8.
   Each mirror's cascode gate now sits on a diode-connected NMOS replica (1u/23.5u) fed with half the mirror's
   current from a copy in i1_gen or i2_gen (ports b1, b2 and b3; the Io mirror's replica takes I1/4 plus I2/4),
   and i2_gen's cascodes take the same bias from an NMOS replica (1u/23.5u) and a PMOS replica (1u/4.5u) fed by its
   own mirrors. The length came from operating points of one cascode mirror with its replica at tt, ss at -40 C,
   ff at 125 C, sf and fs and at 0.76 to 1.45 uA: the sink's and the cascode's margins add up to 0.24 to 0.26 V at
   ff and 125 C whatever the replica. An even split there (l of 22 um) left the sinks 0.097 to 0.103 V at ss and
   -40 C and at ff, 125 C, wcs, so 23.5 um balances the least margins, sinks when cold and cascodes when hot (0.135
   and 0.114 V for the I2 mirror at fast). ``branch`` on the schematic at 16 points (the three corners at VTRIM 0,
   8 and 15, eight crossings) then gave at least 0.104 V everywhere, against 0.037 V before.

Time step stall in branch at fs and -40 C
   With the replica bias, ``branch`` at fs, 3.0 V, -40 C stopped with a time step too small about 2.1 us into its
   supply ramp, where VDD is near 0.7 V and the divider's buffers first switch (ngspice named the node vtrim2). An
   abstol of 100 pA, a 1 Tohm shunt, or both did not cure it, a 0.1 fF node floor (``cshunt``) alone moved it.
   The floor with a 50 ns longest step runs, and so did the trapezoidal method or a 1 fF floor. ``branch`` now takes
   the floor and the 50 ns step, at about 30 % more CPU time.

Simulation cost of the drawn i2_gen
   The first drawing of i2_gen interleaved the 92 rsil stripes of its resistor one by one, and its metal2 links
   ran over the stripes between. Magic's netlist then held 641 coupling capacitors between stripe nets, and
   ``branch`` with it took 78 s of CPU against 15 s on the schematic at tt; without those capacitors it took 28 s.
   The array is now interleaved in blocks (D1 C1 B1 A1 A2 B2 C2 D2, each block a serpentine of neighbouring
   stripes) with the three links between blocks outside the array, which leaves 367 capacitors between
   neighbours and about 55 s.

Floating resistor bodies in the extracted i2_gen
   Magic's netlist of the drawn i2_gen gives the body of each of its 92 rsil stripes a net of its own, joined to
   nothing but capacitors (7.5 fF to the substrate and 4.4 fF to each neighbouring body), and signoff ties each
   such net to ground through 1 Pohm, whose conductance lies below ngspice's pivot tolerance. The drawn core had
   three such nets, from its rhigh resistors, and ran. With 94 of them the first ``.ci/run`` with i2_gen's layout
   key (commit 9be74a7) lost ten rows: ``line`` at slow ran past its time-out, three ``tc`` samples at tt stopped
   with a time step too small (sample 1 at -40 C, 2.58 us), the model bench's Vint run at slow and fast failed,
   ``psrr`` at tt and 3.6 V found the dead state at its operating point and at slow and 3.6 V did not finish, and
   ``branch`` at slow gave a Vint step of -0.57 mV from an operating point in the dead state. Each of these ran on
   the same commit with i2_gen from its schematic (core and i1_gen extracted), and ``psrr`` at tt and 3.6 V and the
   ``tc`` point of sample 1 at -40 C also ran with the floating nets and their capacitors removed from i2_gen's
   netlist. A pivot tolerance of 1e-18 cured ``psrr`` but not the ``tc`` point, and a 100 Gohm shunt on every node
   did not cure the point either. The stalls of the drift points near 2.58 us later showed with i2_gen's schematic
   too (see Drift points at the first clock edge), so the floating bodies are shown to be the cause only of the
   failed operating points (``psrr``, ``branch``) and not of those stalls. The whole-circuit rows take i2_gen from
   its schematic, its own configuration (signoff/i2_gen.toml) checks its layout and simulates its extracted netlist
   alone, and the case stands in ``signoff/pending``. With the power-down devices drawn, ``psrr`` at tt and slow ran on Magic's
   netlist, but ``branch`` at slow still found dead states in its Vint tap operating points (see Vint trim steps
   from operating points), ``line`` at slow ran past its 5 minute time-out and the model bench at slow past its 10
   minutes (``signoff sim`` with i2_gen's layout key on the circuits of commit 022789e). scripts/merge_extracted.py
   --join-floating now writes the netlist that the whole-circuit rows take: Magic's, with each net that only
   capacitors reach joined to the net it couples to most other than the rails (the head of its own or the next
   stripe, 0.02 fF against 7.5 fF to the substrate, which stays), parallel fingers merged and signoff's ground ties
   dropped; it keeps 1543 of Magic's 1753 fF, the rest being body-to-body capacitance between bodies joined to one
   net. ``line`` at slow ran with it (0.65 %, 3 min 47 s under a load of twelve runs on eight cores) and ``psrr``
   at tt gave 48.1 dB as before.

Drift points at the first clock edge
   With the drawn core, the drift point of the nominal part at tt and -40 C stopped with a time step too small at
   0.76 us, as VDD ramped and the first devices turned on; a time point every 25 ns while VDD ramps (from the edges
   of a pulse source that drives nothing else, from 0.5 to 1.7 us) let it run. ``make drift-sweep`` then ran 104 of
   its runs (tt and ss at five samples, ff at three) before it was stopped: six points at tt and -40 C stopped near
   2.58 us, just after the first clock edge that loads the override code (samples 1 to 5 at VTRIM 0, 8 and 15).
   Pulses until 3 us let those six points run, but the ``.ci/run`` with them (commit a2a1997) took 32 min 42 s,
   because the pulses' corners cost 58 % more time points a point (3752 against 2378 at tt and 27 C). A triangle
   with a corner every 12.5 ns over the same 0.5 to 3 us costs 2403, and at -40 C the nominal points at tt and sf and
   nine points of mismatch samples at tt, ss, ff and fs, the six that had stopped among them, ran with it, each to
   the current that the pulses gave where both ran. ``make drift-sweep`` ran again afterwards (see Drift points over every process).

Drift points over every process
   ``make drift-sweep`` (scripts/drift_sweep.py, doc/records/drift_sweep.csv, commit 04f3d2b, 2026-12-26) calibrated
   75 parts (tt, ss, ff, sf and fs, mismatch samples 1 to 5, VTRIM 0, 8 and 15) at 27 C on the extracted core and
   i1_gen and ran each one's drift points at -40 and 125 C with its code frozen, on the point decks of commit
   f4b3f0b. Every calibration and 148 of the 150 points ran. Two points at fs and -40 C still stop with a time step
   too small: sample 1 at VTRIM 15 at 0.72 us, while VDD ramps, and sample 4 at VTRIM 8 at 2.68 us, after the first
   clock edge. fs is no sign-off corner and CI does not run these points; they stand in ``signoff/pending``. The
   sweep's first run stopped on a parsing slip of its own (the stall time with its comma) with six parts of fs not
   yet run; the record reads the runs it had left and runs the rest (``--reuse``).

Slow ramp on the drawn core
   ``slowramp`` at slow stopped with a time step too small at 459 us, with VDD near 1.4 V, once the core's new
   drawing was extracted, where the schematic ran; an abstol of 100 pA did not cure it. A 0.1 fF floor on every
   node (``cshunt``), as the drift points and ``branch`` take, or a 0.5 us longest step did.

Drift points stalling at the override's DONE
   ``make trim CORNER=sf`` on commit ae4fea9 stopped in its trimmed drift point at -40 C (VTRIM 9, code 15,
   nominal part) with a time step too small at 19.507 us, as the override's DONE rose under the usual digital
   tolerance that the point decks take from 10 us. The point decks now take the tight tolerance again from 19 to
   21 us. That point then ran on the same commit and circuits (1.00217e-5 A), and a point at tt costs 2498 time
   points against 2328 with the switch at 10 us alone and 2937 with the switch moved to 21 us.

Comparator and logic interface
------------------------------

Comparator memory
   The first comparator was a two-stage open-loop amplifier into a flip-flop, and its slow high-impedance nodes
   gave about 1 mV of decision that depended on the previous one. Fast stages with low-impedance loads and a
   regenerative latch replaced it.

Sticky output latch
   A NAND SR latch driven straight from the latch nodes held its old decision with 4.5 mV against it, because the
   gates loaded the two nodes differently in each stored state. Buffer inverters now present equal loads.

Input pair in triode at the fast corner
   With NMOS diode loads the comparator's input pair had 40 mV of VSD at ff and 125 C. rhigh loads that track the
   bias resistor keep the outputs at 0.7 to 0.9 V and the pair's VSD at 0.79 V or more.

Comparator offset
   The PMOS latch inputs run at about 1.5 V of overdrive, and their beta mismatch gave about 11 mV at the latch input
   against a preamplifier gain of 7.4, a sigma of 1.9 mV over 30 seeds. A second preamplifier stage (gain about 55)
   brought the sigma to 0.96 mV.

Latch regeneration under the trapezoidal method
   Two seeds of ``comparator`` stopped at the output node when the latch regenerated slowly near balance, because both
   latch nodes rose together into the SR gates. A buffer threshold of about 2 V keeps that common rise away from them.

Sequencer with no logic
   The top netlist names the compiled sequencer as ``$ROOT/build/sar_sequencer.vvp``. A run that did not set
   ``$ROOT`` in included files gave d_cosim no ports, which ngspice reports only as a warning, and every code read 0.
   The hand runner now reads included project files as the sign-off tool does.

Sequencer reset at power-up
   ``slowramp`` read no output current at every corner, because the sequencer never entered reset. POR_N was low from
   time zero, and the d_cosim interface passes only changes of an input, so the asynchronous reset saw no edge and
   every flop stayed unknown while the clock was static. POR_N now reaches the sequencer through a kit inverter as an
   active-high reset, so the rise of VDDD at power-up is the reset event, and the benches ramp VDDD.

One sequencer run a process
   The first drift bench reran its transient at each temperature in one ngspice process. Icarus refuses to run a
   compiled design twice, so every run after the first had a sequencer with no ports. The drift bench is now a
   command that starts one ngspice process a temperature.

Dead reference inside the start-up range
   With the drain of the vref start-up injection device on a floating net (the planted fault
   tests/faults/vref_startup_open.patch), ``slowramp`` at tt still read 11.99 uA, inside the 7.5 to 12.5 uA of
   ``slow_ramp_start``, although Vx sat at 0.39 V. The regulator ran open from a dead reference and put Vint at
   2.49 V. The bench now also prints Vx after the ramp, and the project row ``slow_ramp_reference`` holds it between
   0.9 and 1.2 V (1.029, 1.064 and 0.994 V at tt, slow and fast without the fault). At slow the fault also fails
   ``slow_ramp_start`` (6.40 uA). At fast the reference starts without its injection through leakage at 125 C and
   reads 11.63 uA and 0.994 V, as with it, so no row can catch this fault there. Runs of ``signoff sim`` on a patched
   copy whose circuits and benches are those of commit fa3f547.

Vint tap from the drift runs
   With the nominal tap at 2.35 V, ``tc`` gave 124, 143 and 111 ppm/C at tt, slow and fast, with the output highest
   at -40 C. The core's own measurement (``core_dc``) had put the flat point for a constant Vint at 2.25 V at tt, and
   Vint rises by about 0.11 mV/K, which moves that point up. The divider now puts code 2 at 2.31 V, and ``tc`` gives
   62, 70 and 59 ppm/C. The raw output at tt moved from 10.5 to about 10.1 uA, closer to the middle of the reach.

Model, logic and flow
---------------------

Settling of RCAL at the strobe
   The logic testbench around the model found the search off by one code near the thresholds that bit 3 decides.
   The comparator was strobed on the rising edge that starts the sixth clock of a bit, 5 us after the trial bit, which
   is 4.9 time constants of 100 kOhm and 10.2 pF (the external 10 pF and the pin's wiring). The trial of bit 3 moves
   V(RCAL) by about 148 mV, and the 0.74 % left of that step moved the 7|8 threshold of the search by 1100 ppm of the
   raw current, so a raw current 0.05 step above the threshold calibrated to 9.898 uA, 0.56 step below 10 uA. The
   strobe now leaves a register on the falling clock edge, half a clock later (5.5 us, 5.4 time constants), and the
   decision is still taken on the next rising edge. The largest threshold shift fell to 674 ppm, below the 0.1 %
   move of the model-search case, and the testbench passes. Runs of tests/logic/run.sh on the working tree of
   2026-12-25.

Temperature laws of I1 and I2 in the model
   The first fit took one temperature exponent for I1 and for I2 and a straight line for Vtp. Against the chain deck
   of the model bench at tt, the fitted laws missed I1 by up to 1.2 % (at -40 C) and the model's raw current at tt
   came out 0.67 % above the transistors' (10.148 against 10.080 uA). Both exponents move with temperature because
   the devices sit in moderate inversion, from -1.14 to -1.33 for the square-law coefficient of I1 and from -0.45 to
   -0.30 for I2, and Vtp falls by 2.1 mV/K at -40 C and 2.9 mV/K at 125 C. The model now takes a term in
   ln(T/T0) on each exponent and a square term on Vtp. The laws then follow the chain deck within 0.07 % at every
   temperature, and the model's calibrated output lies 0.018 %, 0.058 % and 0.049 % from the transistors' at tt,
   slow and fast, with the same code at each (``.ci/run`` on a clean clone of commit 215ba8b). The first figures
   came from runs of benches/model.py outside signoff and of ``signoff sim`` on the working tree of 2026-12-25.

Logic fault taken for a crash
   The first ``.ci/run`` with the planted strobe slip (tests/faults/sar_strobe_early.patch) failed its fault check.
   The logic testbench stopped with ``$fatal`` when it counted failures, so the command exited non-zero and sign-off
   took the run for one that gave no value, which is no catch. The testbench now ends normally once every case has
   run, the bench's command (``tests/logic/run.sh --figures``) leaves the verdict to its printed figures, and
   ``make logic`` still fails on any failure or unknown output. A timeout, an unusable model or a case count short
   of its group still stops the run. ``.ci/run`` on a clean clone of commit a137518.

Hold at the fast corner of the flow
   The sequencer's routed netlist met hold at the fast corner by 0.106 ns with the kit's minimum RC rules, but by
   0.0945 ns with the flow's single set of rules, because more wire capacitance also delays the capture clock.
   flow/run.sh times each corner with both sets and keeps the worse figure. Runs of flow/run.sh on the working
   tree of 2026-12-25.

Comparator budget after the strobe moved
   After the strobe moved to the falling edge, the input delay of ``cmp_out`` still counted from the rising edge and
   gave the comparator loop a whole period. It now counts from the falling edge and leaves the comparator, the latch
   and the level shifter 250 ns of the 500 ns before the decision is taken. Runs of flow/run.sh on the working
   tree of 2026-12-25.

Stale logs of the flow
   Timing logs of an earlier run stayed in build/flow beside those of a new run, and one run read as current.
   flow/run.sh now removes its logs and reports before it starts. Runs of flow/run.sh on the working tree of
   2026-12-25.

Simulation cost
---------------

Start-up run time
   The first ``startup`` run took 103 s of CPU at tt, over the 90 s aim. Nearly all of it is device evaluation, and
   the clock costs about 80 time points a period. The trapezoidal method with reltol 1e-3, a 75 us window and a 200 ns
   largest step give the same code and output (10.07 uA, code 13) in about 45 s at tt. The slow corner still took
   about 100 s until the solver options of the next entry.

Start-up and line windows
   ``startup`` ran to 75 us and ``line`` clocked the sequencer to 115 us, although DONE rises 48.3 us after the
   reset (58.5 us) and the latched code needs no clock. ``startup`` now stops its clock two periods after DONE and
   ends 5 us after it, averaging the output over its last 2 us, and ``line`` stops its clock two periods after
   DONE. One run of each deck before and after, through scripts/ngrun.py on the schematic at tt, slow and fast on
   the circuits of this change: ``startup`` gave the same code, raw current, DONE time, ready time and RCAL
   settling to every printed digit at all three, and the output and supply current moved by at most 3 in the
   sixth digit (9.94941 to 9.94938 uA at fast), in 55 to 59 s of CPU against 71 to 79 s. ``line`` moved the
   output at each supply by at most 0.01 % (10.0891 to 10.0884 uA at tt, 3.3 V), within the deck's reltol of
   1e-3, and its regulation figure, a difference of such outputs, from 0.401 to 0.396 % at tt, 0.389 to 0.384 % at
   slow and 0.390 to 0.381 % at fast, in about two thirds of the CPU time. The regulation figure therefore moves in
   its third digit, by the solver's tolerance on the currents behind it.

Line at slow near its time-out
   The project's CI on commit bc8e316, whose changes from 05d0ec4 were documents alone, failed one step after 43
   min, against 27 min on commit fac0c35; the part of its output that was kept did not name the step. In the
   clean-clone run on 05d0ec4 (``/tmp/CI_Run21``) ``line`` at slow had taken 265 s of its 5 minute time-out, four
   times ``line`` at tt (66 s), and alone (``signoff sim``, one thread) it took 293 s, with ``line`` at tt 108 s,
   so the machine's speed had moved by about 1.6 times between those runs. By ngspice's ``rusage all`` on that deck
   the two corners take nearly the same Newton iterations (23971 at slow, 24668 at tt) and time points (4890 and
   4989), but at ss and -40 C the sparse matrix is reordered with 21795 fill-in entries against 3444 at tt, and
   factoring takes 163 s against 14 s. The deck and its figures stay as they are; every time-out in
   signoff/jointroot_bias.toml is now at least three times its bench's longest run in the run on 05d0ec4: ``line``
   15 minutes, ``tc`` 20, ``wake`` 15, ``startup`` 10. In the clean-clone ``.ci/run`` on commit c88055f, which has
   them (``/tmp/CI_Run22``, 38 min 56 s), ``line`` at slow took 347 s, past the 5 minutes it had, and every step
   passed with the sign-off values of the run on 05d0ec4.

Line figure read before settling
   The README and the datasheet gave the ``line`` figure as the static change of Iout over 3.0 to 3.6 V, and read
   its peak at 3.3 V as a bend of the curve. The deck averages each level 3 to 10 us after its supply step, while
   Iout is still settling from the step, so the figure lies above the static change and the peak is the settling.
   The documents now say when each level is read, and give the static slope as the rejection at 0.1 Hz.

Time step stalls at power-up
   After the Vint tap moved, a whole ``signoff run`` lost three of the 30 ``startup`` mismatch runs (tt sample 10,
   slow samples 1 and 9) and ``slowramp`` at slow, each with a time step too small while the supplies ramp: in
   ``startup`` as VDDD crosses the level shifters' input threshold, in ``slowramp`` as the vref start-up pulls the
   mirror gate down near VDD = 1.4 V. The step fell to 1e-18 s, so Newton failed at any step, and ngspice named no
   node. A single option did not cure every case: gear at reltol 1e-3 alone failed ``slowramp`` at tt, a 1 Tohm
   shunt alone failed two slow samples of ``startup`` under the trapezoidal method. ``startup`` now runs gear at
   reltol 1e-3 with ``rshunt=1e12``, and ``slowramp`` keeps the global gear at 1e-4 with ``rshunt=1e12``. The six
   failing and nominal decks, rerun one at a time outside signoff, gave the same code with the output within 0.005 %, and
   each slow ``startup`` run fell from about 100 s to about 45 s of CPU.

Time step stall in the drift runs on the extracted core
   The first ``signoff run`` with the drawn core's extracted netlist lost one of the 10 ``tc`` mismatch runs at tt
   (sample 4): its calibration run stopped at 1.94 us, while the supplies ramp, with a time step too small. The drift
   decks still ran the trapezoidal method without the shunt that had cured the same stall in ``startup``. With the
   options of ``startup`` (gear at reltol 1e-3, ``rshunt=1e12``) the next ``.ci/run`` lost sample 2 instead, in its
   -10 C run at 0.91 us. Both failing decks, cut to 12 us and rerun alone, passed with a 0.1 fF capacitor on every
   node added to those options (``cshunt=1e-16``, 285 capacitors), and also with the trapezoidal method and the
   shunt, or with gear at reltol 1e-4; gear at reltol 1e-3 with ``gmin=1e-11`` or ``maxord=2`` still stalled at
   0.91 us. The drift decks (benches/tc_point.inc) now take gear, the shunt and ``cshunt``. ``signoff sim`` of
   ``tc`` on the extracted core then ran all 10 samples at tt (drift 64.8 to 131.0 ppm/C) and the slow and fast
   corners (70.5 and 58.9 ppm/C).

Corner supply lost in the command benches
   ``make model-check CORNER=ss TEMP=-40`` gave 10.0539 uA from the transistors, where the model bench at slow under
   ``signoff run`` had given 10.0597 uA at the same code. The shared deck writer of benches/tc.py and
   benches/model.py put signoff's header first and the deck's own defaults (``.param vdd=3.3 vddd=1.2``) after it,
   and the last .param wins, so under sign-off every drift run and the model bench's start-up ran at 3.3 V and
   1.2 V at the slow and fast corners as well. Runs through scripts/ngrun.py were right, because it places the
   corner's parameters last. The deck writer now repeats the header's .param lines after the deck's own, and
   tests/test_checkout_path.py checks that a deck under sign-off sees the corner's supplies. The first version put
   them before the first line that began with .end, which was the .ends of the top netlist, so the ``.ci/run`` on
   commit b19a22b still ran those decks at 3.3 V; the test's deck now holds a subcircuit ahead of its defaults.
   The drift figures at slow and fast in these notes before this entry (70.5 and 58.9 ppm/C among them) were taken
   at 3.3 V and 1.2 V.

Sequencer lost at a checkout path with capital letters
   In a clone at such a path, ``make startup`` printed 7.56 uA at code 0 and every ``tc`` run under ``signoff run``
   had no sequencer. ngspice lowercases the deck, and the project's own deck writers put the compiled sequencer's
   full path into it. scripts/ngrun.py and benches/tc.py now share one inliner that copies the compiled design into
   the run folder and names it there by a lowercase relative path. tests/test_checkout_path.py runs a deck with the
   sequencer from such a path.

Figures of a failed run
   A make target piped the runner into ``grep``, so a run that failed printed its figures and the target exited 0
   with grep's status. Recipes now run under ``bash -o pipefail``, and the runner prints the figures that a target
   names only after the run has passed.

TEMP on the make command line
   ``make sim CORNER=tt TEMP=27`` on a clone with no ``build`` folder stopped before any simulation, because make
   passes a variable given on its command line into the environment of every recipe, and iverilog took TEMP for its
   folder of temporary files. The Makefile now keeps TEMP out of the environment, and the temperature reaches the
   benches only as an argument.

Crossings
---------

Each block's shortest bench ran once outside CI through ``scripts/ngrun.py`` (one ngspice thread a run) on the
circuits of commit faecb3a with the schematic core, on 2026-12-25, at the crossings of process, supply,
temperature and passives: sf and fs at 27 C and at the slow and fast supply and temperature, ss at 3.0 V and
125 C with passives wcs, ff at 3.0 V and -40 C with bcs, and ss and ff against the opposite passive corner. VDDD
was 1.2 V at 3.3 V, 1.08 V at 3.0 V and 1.32 V at 3.6 V. The columns are ``startup`` (calibrated Iout, code,
time from the end of the ramp to ready), ``branch`` (smallest vds - vdsat and its device, smallest Vint step),
``vint_loop`` (the smaller phase margin of its two loads, and that with the real load), ``trim`` (adjacent steps
and the spans at codes 0 and 31), ``comparator`` (supply current after power-down), ``level_up`` (delay) and
``core`` (gain of the core alone).

   .. list-table::
      :header-rows: 1
   
      * - Point
        - Iout, code, ready
        - Smallest margin
        - Vint step
        - Phase margin
        - DAC step, spans
        - Comparator off
        - level_up
        - Core gain
      * - sf 3.3 V 27 C typ
        - 9.939 uA, 15, 48.6 us
        - 0.188 V (cas_i2_in)
        - 13.1 mV
        - 80.8 (85.5) deg
        - 1.613 to 1.614 %, -25.0 and +25.0 %
        - 0.0 nA
        - 3.9 ns
        - 1.0012
      * - fs 3.3 V 27 C typ
        - 10.056 uA, 15, 48.6 us
        - 0.126 V (cas_i2_in)
        - 13.8 mV
        - 80.5 (85.2) deg
        - 1.613 to 1.614 %, -25.0 and +25.0 %
        - 0.0 nA
        - 3.9 ns
        - 1.0011
      * - sf 3.0 V -40 C typ
        - 10.017 uA, 15, 48.6 us
        - 0.132 V (cas_i2_in)
        - 13.0 mV
        - 81.6 (85.2) deg
        - 1.613 to 1.614 %, -25.0 and +25.0 %
        - 0.0 nA
        - 3.8 ns
        - 1.0004
      * - sf 3.6 V 125 C typ
        - 10.048 uA, 15, 48.6 us
        - 0.145 V (sink_i2_in)
        - 13.1 mV
        - 79.0 (85.3) deg
        - 1.612 to 1.613 %, -25.0 and +25.0 %
        - 1.6 nA
        - 4.2 ns
        - 1.0033
      * - fs 3.0 V -40 C typ
        - 10.004 uA, 14, 48.6 us
        - 0.063 V (cas_i2_in)
        - 13.7 mV
        - 81.2 (84.9) deg
        - 1.613 to 1.614 %, -25.0 and +25.0 %
        - 0.0 nA
        - 3.8 ns
        - 1.0004
      * - fs 3.6 V 125 C typ
        - 9.963 uA, 14, 48.6 us
        - 0.122 V (cas_i1_in)
        - 13.8 mV
        - 78.6 (85.0) deg
        - 1.612 to 1.613 %, -25.0 and +25.0 %
        - 1.1 nA
        - 4.2 ns
        - 1.0030
      * - ss 3.0 V 125 C wcs
        - 9.994 uA, 22, 48.6 us
        - 0.137 V (cas_i1_in)
        - 13.7 mV
        - 81.2 (87.1) deg
        - 1.612 to 1.613 %, -25.0 and +25.0 %
        - 0.7 nA
        - 6.1 ns
        - 1.0014
      * - ff 3.0 V -40 C bcs
        - 10.018 uA, 7, 48.5 us
        - 0.092 V (cas_i2_in)
        - 13.1 mV
        - 78.3 (82.5) deg
        - 1.613 to 1.614 %, -25.0 and +25.0 %
        - 0.0 nA
        - 2.9 ns
        - 1.0014
      * - ss 3.0 V -40 C bcs
        - 10.028 uA, 5, 48.6 us
        - 0.159 V (cas_i2_in)
        - 14.5 mV
        - 78.8 (82.9) deg
        - 1.613 to 1.614 %, -25.0 and +25.0 %
        - 0.0 nA
        - 4.3 ns
        - 1.0005
      * - ff 3.6 V 125 C wcs
        - 10.066 uA, 24, 48.6 us
        - 0.037 V (cas_i1_in)
        - 12.3 mV
        - 80.9 (87.0) deg
        - 1.612 to 1.613 %, -25.0 and +25.0 %
        - 2.9 nA
        - 3.8 ns
        - 1.0031

``make tc`` at sf and fs (3.3 V, passives typ) found code 15 at 27 C and gave 55.4 and 73.8 ppm/C.

Every point calibrates within 0.7 % of 10 uA with its code inside 5 to 24, reaches ready 48.6 us after the ramp,
and keeps the DAC step, spans, phase margin, Vint step, power-down current and level shifter delay inside their
rows. I1 and I2 at the core stay within 0.03 % of their generators everywhere, so the core keeps its square law.

Input cascodes of the core at crossed corners
   Three points miss the saturation margin of 0.1 V that the plan asks of every sink and cascode under Vint: the I2
   input cascode at fs, 3.0 V, -40 C (0.063 V) and at ff, 3.0 V, -40 C, bcs (0.092 V), and the I1 and Io input
   cascodes at ff, 3.6 V, 125 C, wcs (0.037 and 0.065 V). Each mirror biases its cascode from the drop of its input
   current on an rhigh resistor, so the cascode keeps VGS minus that drop, and the sink the rest of the sink's VGS.
   The rhigh sheet resistance lies from 1020 to 1700 ohm/sq across bcs and wcs, which moves about 0.2 V between
   cascode and sink at ff and 125 C, while their two margins add up to only 0.26 V there. A shorter resistor for all
   three mirrors (l of 27, 25.5 and 24 um instead of 30) lifted the point at ff, 125 C, wcs to at most 0.098 V but
   took the I1 sink at the fast sign-off corner (bcs) below 0.1 V (0.079 V already at 27 um). A shorter resistor for
   the I2 mirror alone (27, 26 and 25 um) cured the fs and ff points at -40 C only where it took the I2 sink at the
   fast corner below 0.1 V (0.097, 0.089 and 0.080 V). Cascodes three and five times as wide, with resistors from 21
   to 27 um, gave at best 0.107 V at that point with 0.093 V at the fast corner. Those runs first took the changed
   core as a stand-in netlist while the replicas of benches/core_probe.inc kept the drawn widths, and two of them
   did not converge; rerun on a copy of the project with the replicas widened too, all 104 converged and gave the
   same margins to the millivolt. tests/test_core_probe.py now fails where a replica differs from its device. None
   of these was kept. A cure needs a cascode bias that does not rest on the absolute value of a resistor, such as a
   bias from a VGS replica, and a redrawn mirror block; the three points are listed in ``signoff/pending``. Runs of
   ``branch`` with the changed core, on the circuits of commit faecb3a.

Crossings after the cascode bias
   With the replica bias (see Cascode bias that follows the devices), ``make crossings`` ran ``branch`` at the ten
   crossings of scripts/crossings.py, each at VTRIM 0, 8 and 15, on the extracted core and i1_gen, on the circuits
   and layouts of commit fa2b491 (2026-12-26). All 30 points hold at least 0.1 V. The least margins are those of the
   I1 input sink when cold and at VTRIM 0: 0.1005 V at fs, 3.0 V, -40 C, 0.1021 V at ff, 3.0 V, -40 C, bcs, and
   0.1050 V at sf, 3.0 V, -40 C. The three crossings that missed before give at VTRIM 8 0.1077 V (fs, 3.0 V, -40 C,
   I1 input sink), 0.1090 V (ff, 3.0 V, -40 C, bcs, I1 input sink) and 0.1128 V (ff, 3.6 V, 125 C, wcs, I2 input
   sink, the same at every code). Against passives of the other corner, ss with bcs at -40 C gives 0.1107 V at VTRIM
   0 and ss with wcs at 125 C 0.1278 V. The crossing at ff, bcs, 3.0 V and -40 C is also the row
   ``headroom_fast_cold``.

Second-temperature trim
-----------------------

Placement of code 8
   The 16-tap divider first took the former tap 2 (2.31 V at tt) as its code 8. ``tc`` at tt on the extracted core
   with the former 10 us point decks gave 63.1, 54.1 and 61.7 ppm/C at codes 7, 8 and 9 once code 8 sat one step
   lower (2.3036 V), with Iout at -40 and 125 C equal within 0.01 %, so that split of the two fitting resistors was
   kept (``signoff sim signoff/jointroot_bias.toml tc --corner tt --at vtrim=7,8,9`` on commit 394c446). The model at
   tt puts the least box drift of the typical part at code 8 as well (52.8 against 61.7 and 60.9 ppm/K at codes 7
   and 9, ``make trim-table`` on commit 723013b).

Headroom at low codes at fast
   Vint one step lower took the smallest saturation margin under Vint at the fast corner from 0.1032 to 0.1009 V
   at code 8. Each further step down costs about 2 mV there: ``branch`` at ff, 3.6 V, 125 C, bcs on the extracted
   core gave 0.092 V at code 4 and 0.084 V at code 0 (0.117 V at code 15). The row ``headroom`` is taken at code 8
   and holds, but a part that the trim sends below code 8 at that corner keeps less than 0.1 V on the I1 input
   cascode. The cure is the cascode bias that follows the devices, which is not built yet, and the case stands in
   ``signoff/pending`` as ``trim_headroom``.

Temperature law of the core in the model
   The model's core law had one temperature exponent. Against operating points of the transistors at tt
   (``drift_dc``), the model's 27 to 125 C slope at VTRIM 8 came out 98.2 ppm/K against 91.2, half a trim step,
   which would have moved the tester's table by half a code. Io over the square root of I1 I2 bows with temperature
   (the law missed by +0.08, -0.03 and +0.05 % at -40, 27 and 125 C). The core law now takes a term in ln(T/T0) on
   its exponent, as I1 and I2 do, and the slope reads 88.9 against 91.2 ppm/K at tt, 68.0 against 70.1 at slow and
   110.0 against 112.6 at fast (``signoff sim signoff/jointroot_bias.toml drift_dc --corner tt,slow,fast --at
   vtrim=0,8,15`` on commit 5cfe874).

Attribution of the drift spread
   ``attribution`` ran 30 mismatch samples at tt at -40, 27 and 125 C on the extracted core (``signoff sim
   signoff/jointroot_bias.toml attribution --corner tt --samples 30 --at temp=-40,27,125``, read by
   scripts/attribution.py, commit 5cfe874). The loop offset of M1 to M4 has a sigma of 0.465 mV, Vx of vref 3.96 mV,
   the regulator with the divider 3.06 mV at its input, the I1 pair 3.22 mV as an offset of X, and I2 from i2_gen
   3.36 %, each nearly constant over temperature. The I1, I2 and Io mirrors (40 um2 sinks) have sigmas of 1.27, 1.20
   and 1.27 % at 27 C, and unlike the other sources they fall by 20 to 30 % from -40 to 125 C, because their gm/I
   falls with temperature, and so does I2's error (3.70 to 2.81 %). Through the model at tt the 27 to 125 C slope
   then spreads with a sigma of 42.2 ppm/K, of which i2_gen explains 31 %, the core's mirrors 30 %, vref 19 %, the
   regulator and divider 11 %, the core's loop 6 % and i1_gen 2 %. Mismatch adds about 20 ppm/K to the mean box
   drift (52.8 nominal, 73.0 mean, 120.8 ppm/K worst on the model), as the transistors showed on the former divider
   (62 to 81 ppm/C). Four times the area of the mirrors' sinks, or of i2_gen, would help most: on 1,000 model draws
   halving either sigma takes the 95th percentile of the untrimmed drift from 113.6 to 105.2 or 106.9 ppm/K, where
   halving the core loop's sigma gives 111.8 ppm/K. The model's draws take these measured sigmas.

Attribution on the larger devices
   ``attribution`` ran again with 30 samples at -40, 27 and 125 C (``signoff sim signoff/jointroot_bias.toml
   attribution --corner tt --samples 30 --at temp=-40,27,125``, read by scripts/attribution.py, commit fa2b491),
   on the extracted core and i1_gen with i2_gen from its schematic, whose copies in the bench vary one device group
   at a time. The sigma of I2 fell from 3.36 to 1.68 % at 27 C, of which the NMOS mirror gives 1.30 %, the ratio
   pair 0.81 %, the output copy 0.11 % and the rsil resistor 0.05 %. The core's mirrors fell from 1.445 to 0.70 %
   (0.66, 0.49, 0.53 and 0.58 % for the I1, I2, M4 and Io copies), the loop offset from 0.465 to 0.376 mV, and
   the offset of X in i1_gen from 3.22 to 2.07 mV; Vx of vref (3.96 mV) and the regulator with the divider (3.06 mV)
   did not change. The errors of I2 and of the mirrors fall by 0.17 and 0.16 % per kelvin of their value. Through the
   model at tt the slope's variance now splits as vref 38 %, the regulator and divider 22 %, i2_gen 15 %, the core's
   mirrors 14 %, the core's loop 8 % and i1_gen 2 %, so vref and the regulator now set most of the spread. The
   model's draws take these sigmas (scripts/model_records.py) and its temperature terms these slopes.
   An attempt on the stretch row of drift with mismatch gave vref's xmn1 and xmn2 and the regulator's input pair
   xm1 and xm2 four times their area at the same W/L (80u/8u, 640u/8u and 80u/8u), to halve their offsets. On the
   circuits of commit fac0c35 ``tc`` at tt gave 831 ppm/C for the nominal part with 8.87 uA at 27 C after
   calibration, and 470 to 1554 ppm/C over seven mismatch samples (``signoff sim``, 2026-12-26, stopped before the
   last three samples): at twice the length those pairs leave the bias point that the reference's temperature law
   rests on. The change was not kept; a smaller offset needs area at the pairs' own length, which moves their
   inversion level, or a trim of the offset.

Tester's table by corner
   The tester's table came from the model at tt alone, where the nominal slope is about 94 ppm/K, while the
   nominal part at fast has 109 ppm/K and its least box drift at VTRIM 9, and the one at slow 74 ppm/K and its least
   at VTRIM 7. ``make trim-table`` now fits the model at all three corners and gives each a band of the code that
   the first calibration finds (fast codes 0 to 12, tt 13 to 19, slow 20 to 31, halfway between the nominal codes
   8, 16 and 23), and ``make model-trim`` records for every draw the least drift that any code the clamp allows
   would give. Over 1,000 draws a corner (commit 1698a2d) the 99th percentile of the drift after the trim is 61.1,
   60.2 and 64.9 ppm/K at tt, slow and fast with the bands, against 60.9, 58.8 and 66.1 ppm/K with the tt band alone
   for every code (the same record on a copy of the table that holds only that band), and the best allowed code
   for every draw would give 59.8, 57.9 and 62.3 ppm/K. Indexing by the calibration code therefore moves the 99th
   percentile by 1.4 ppm/K or less at every corner, and no table could gain more than 3.8 ppm/K there, because the
   code follows the resistor's draw as much as the process. The banded table is kept, since it takes the fast
   parts to their corner's codes.

Level shifters during the 1 us ramp
   With VDD and VDDD both ramping in 1 us, the first calibration of ``tc`` at tt on the extracted core stopped with
   a time step too small at 0.54 us, while the level shifters regenerated with VDDD half way up and VDD already high.
   An earlier try with VDDD on its 2 us ramp stopped most points at tt near 1.16 us. The drift decks now bring VDDD
   up from 0 to 0.5 us before VDD ramps from 0.5 to 1.5 us, as a supply sequence on a board would.

First devices turning on at ff and -40 C
   With that order, drift points with mismatch at ff, 3.6 V and -40 C (samples 1, 2, 4 and 15 of 20) stopped near
   0.17 us, with VDD near 0.6 V, where the switch-tree nodes of the divider jumped as the first devices turned on.
   A 1 fF capacitance on every node moved the stall to other samples, and itl4, gmin, maxord=2 and a 0.1 Tohm shunt
   did not cure it. A 10 ns maximum step did, at 30 % more CPU time. An abstol of 100 pA, far below the 1 uA
   branches, removed it. The decks then ran 120 points (tt, ss and ff at -40 and 125 C, 20 mismatch samples each)
   and 12 calibrations on the extracted core without a stall. The earlier stall about 0.8 us into the 10 us ramp at
   ff, 3.6 V and -40 C did not recur in those runs, and the former decks also stopped at fast at -10 C, 1.73 us
   into their ramp.

Time step tolerance of the digital devices
   The drift points run under ngspice's tight time-step tolerance for the XSPICE devices until 10 us and under the
   usual one (xtrtol=7) after it, which halves their time points (12.6 against 24.9 s of CPU a point) with the same
   currents to six digits over the 120 points. Switching from the start stopped seven points at ff and -40 C and a
   calibration at tt, and switching at 3 us stopped one point at tt, so the switch is at 10 us. The second
   calibration of the trim stage stopped mid-search under the usual tolerance at tt in samples 2 and 4 (VTRIM 11
   and 4), so calibrations keep the tight tolerance throughout.

Power-down on EN
----------------

Parks and start-up legs
   With EN low the gates of vref (pg to VDD, n1 and vbn to VSS), of vint_reg's pass device (o1 to VDD), of i2_gen
   (gp and vbp to VDD, gn and vbn to VSS) and of the DAC's units (io to VDD) are parked by 0.5 um switches, and
   Vint falls with the regulator off, so i1_gen and the core carry nothing. The parked state is the state that the
   start-up legs detect: with vx and vbn low, vref's pull-up xmw and i2_gen's xms1 would conduct and their kick
   devices would pull the parked mirror gates down. Each pull-up has a series PMOS on enb, off while EN is low,
   and each start-up node a clamp to VSS whose gate comes from an inverter on en with a 4 um pull-down, so that
   it lets go only after en has risen past the parks. ``power_down`` (EN low from reset, the code on the override
   pins, 20 us) gave 2.1, 8.0 and 24 nA of VDD current at tt, slow and fast on the schematics (``scripts/ngrun.py``,
   commit 4192b64 with a sequencer whose outputs were gated by EN, 2026-12-26).

Parked gate left floating
   The planted fault ``vint_reg_park_open`` leaves out the park of the pass device. Its gate o1 then has no driver
   while EN is low: the Miller capacitor holds it near Vint, which is low, so the pass device turns fully on during
   the supply ramp and Vint rises to 2.5 V. ``power_down`` at tt read 8.08 uA against 0.1 uA. A floating mirror gate
   of vref or i2_gen would not show: xcpg couples pg and gp to VDD during the ramp, which keeps those mirrors off.

Wake-up
   ``wake`` holds EN low from reset, raises it at 12.25 us, powers down at 66 us for 20 us and wakes at 86 us. On
   the schematics (commit 022789e, one ngspice thread, 96 s of CPU at tt) the first DONE came 48.3 us after EN at
   every corner, the code before and after was 16, 22 and 7 at tt, slow and fast, and DONE with Iout within 1 % came
   17.5 us after EN at each, with Iout after the wake within 0.0003 % of before.

Sequencer decisions near a power-down
   The synchronised EN lags the pin by two clocks, in which the comparator is already off. A search whose last
   decision falls in those two clocks would set the searched flag with a decision taken blind, and a later wake-up
   would keep it. The sequencer clears the flag if EN is seen low within two clocks of the last decision, so the
   wake-up runs the whole search; the logic testbench's cases with EN falling at edges 47 and 48 fail without it.

EN as a ramp in the drift points
   With EN ramping with VDDD over 0.5 us, the drift point of the slow corner at -40 C stopped on d_cosim's "time
   reversal" error at 0.25 us, half way up, where EN crossed its buffer's threshold; its figures were printed but
   the run counted as failed (``.ci/run`` on commit c01f8c4). The bench board now steps EN up 5 ns after VDDD is up.

Reset values lost behind gates from the pin
   The first sequencer with EN gated DONE and the comparator enable with the EN pin itself, so that they drop with
   the clock stopped. Icarus alone reset it as expected, and so did a deck with the sequencer alone in d_cosim, but
   in the whole circuit at tt the reset values of CODE and CAL never reached ngspice: CODE read 0 and CAL stayed low
   through the search, RCAL carried nothing at the first strobe, and the search ended at code 15 with a raw current
   of 0 (``startup`` at tt, 2026-12-26). The same sequencer with those two outputs ungated, or the former sequencer
   with an EN input added, came out right, so the gates from the pin were the cause; the mechanism inside d_cosim
   was not found. The synchroniser of EN is now cleared at once by EN low or POR, like a reset synchroniser, and
   the outputs are gated by its last stage, a register: they still drop with the clock stopped, the comparator is
   now off during reset as well, and ``startup`` at tt found code 16 with 9.974 uA raw and 10.054 uA calibrated, as
   before EN.

Vint trim steps from operating points
   With Magic's netlist of the drawn i2_gen in the whole circuit, ``branch`` at slow took the sixteen Vint taps from
   operating points, and several of them failed gmin and source stepping and fell back to a pseudo-transient that
   ended in a dead state (-0.50 mV for the smallest step; a 100 Gohm shunt on every node made it worse, 0.08 V at
   code 0). Stepping the codes in a transient after the ramp instead, one every 3 us, gave 6.56 mV at slow, but at
   fast, 3.0 V and -40 C it stopped with a time step too small as a tap changed, in binary order (two bits at
   once, 50 ns edges, ``.ci/run`` on commit c01f8c4) and in Gray order with 200 ns edges alike. With i2_gen's
   merged netlist, whose floating nets are joined (see Floating resistor bodies in the extracted i2_gen), the
   operating points converge again: the deck keeps them, and gave 6.36 mV at fast with headroom_fast_cold at
   0.109 V (``signoff sim``, 2026-12-26).

CI time with five drawn blocks
   The first ``.ci/run`` with every drawn block in the whole circuit and the power-down rows (clean clone of commit
   c01f8c4, 2026-12-26) took 44 min 7 s and 16171 s of user CPU on 8 cores, against 27 min 25 s and 10388 s before:
   the rows of jointroot_bias.toml took 35 min and its faults 5.5 min. A whole-circuit start-up at tt took 104 s of
   CPU with the drawn views against 84 s with i2_gen and the comparator from their schematics, the drift bench held
   54 % of the rows' time, its 14 points a run each about 32 s, six sevenths of it in the 21 clock periods of the
   override's settling wait, and the fault ``dac_bits_crossed`` reran the model bench at every corner (329 s). Four
   changes followed, each checked against the former way:

   * the drift points load benches/held_sequencer.sv in the sequencer's place, which drives its outputs as the
     sequencer holds them after an override's DONE (the code from the override pins, CAL and the comparator low),
     so a point needs no clock: at tt, 27 and -40 C, and for mismatch sample 6 at -40 and 125 C, Iout agreed with
     the clocked point to all six printed digits, at 12 s of CPU against 32 s (eight runs at once; the mismatch
     draws follow the transistors' order, which the swap leaves alone). The calibrations run the sequencer itself.
     The first held design drove the override's code and CAL low from the start, and in that ``.ci/run`` the point
     of mismatch sample 2 at tt, -40 C and VTRIM 10 stopped with a time step too small at 0.80 us, in the supply
     ramp; the held design now gives the reset state (code 16, CAL high) while POR is high, as the sequencer does,
     and that point ran, with the six points above again equal to the clocked ones to six digits;
   * the comparator's extracted fingers are merged for the whole circuit as the DAC's are (75 to 36 transistors,
     about a tenth of a start-up);
   * the clock of ``startup``, ``line``, ``wake`` and ``power_down`` started one period before the reset ends, on
     the same phase, and not during the supply ramp: a start-up at tt took 74.6 against 79.6 s with the same
     figures, but in the next ``.ci/run`` (commit 67cbb9c, 32 min 38 s) mismatch sample 1 of ``startup`` at slow
     stopped with a time step too small at 2.99 us, during the ramp, and the clock starts at 0.5 us again;
   * ``dac_bits_crossed`` is caught by the project row ``override_step`` (benches/override.sp: Iout with OVR_CODE 8
     against 16, 0.872 at tt, 1.147 with the fault), a 32 us deck a corner, and not by ``model_agreement``; a fault
     runs its row's corners one after another, and the model bench took 329 s of the faults' 5.5 minutes. The row
     ``iout`` caught it too (at slow the search ends at 8.89 uA), but three start-ups in turn took 255 s; The comparator's own configuration takes its offset samples
     at the typical corner, as the specification's row does; the whole-circuit rows keep them at all three;
   * the test steps run side by side, and the drawn blocks' own configurations beside the whole circuit's, whose
     rows keep every core busy, in place of 2.6 and 2.3 minutes one after another;
   * the drift rows with mismatch samples come first among the project rows, so that their ten long runs start
     before the short ones: the rows of the next ``.ci/run`` took 1414 s against 1656 s.

Comparator bench on the merged comparator
   With the comparator's fingers merged, mismatch sample 24 of ``comparator`` at slow stopped with a time step too
   small at the output at 5.25 us, as the latch regenerated at the fifth strobe (``.ci/run`` on commit 67cbb9c,
   again with ``signoff sim``); the schematic had stopped so at tt in sample 60, and Magic's netlist ran 150
   samples. A 0.1 fF floor on every node let it run, and the 30 samples at tt, slow and fast gave 0.744, 0.707
   and 0.911 mV of offset sigma.

Drift points at fs after the held sequencer
   The two drift points of ``make drift-sweep`` that had stopped at fs and -40 C (sample 1 at VTRIM 15, sample 4 at
   VTRIM 8) ran on the decks of commit fac0c35, whose points load the held sequencer: 10.1654 and 10.1563 uA at
   -40 C, 9.9806 and 10.1777 uA at 125 C, each after its calibration at 27 C (scripts/drift_sweep.py's part, run
   by hand, 2026-12-26). doc/records/drift_sweep.csv was not written again and still holds the runs of commit
   04f3d2b.

Drawn comparator
----------------

Wiring imbalance in the drawn comparator
   The first drawing gave a decision offset of 1.35 mV at tt on the extracted netlist without mismatch, against
   0.001 mV on the schematic, and removing its wiring capacitors brought it back to 0.001 mV. Its tracks had been
   given levels in order of position, so partner nets of the latch lay on different levels beside different
   neighbours (up to clkb 3.5 fF, down to clkb 0.6 fF). The latch is now one half mirrored about its axis with
   partner nets on shared levels, clkb's gate track reaches equally far on both sides, and the load resistors'
   lines run the array's full width in the order qn dp dn qp between vss lines. The offset without mismatch is
   0.14 mV, most of the rest from the short cross-coupling tracks of xmc1 to xmc4 at the axis.

Folded load resistors in LVS
   The loads, folded in four stripes with the PCell l that gives 200 um by the kit's bend formula, failed LVS with
   205.64 um (xrn, xrp) and 202.88 um (xrqp, xrqn), because the match counts each bend as 2 w + ps of length. The
   PCell l is now 46.865 um for w = 2 um and 48.365 um for w = 1 um, which the match reads as 200 um.

Rail stub beside an ntap
   The metal1 stub that carries the tail2 rail past the latch to its riser started at the end of the ntap1, whose
   own metal1 stops 0.08 um short of it. The tail2 drains of xmpt2 were left open in LVS and DRC reported M1.b. The
   stub now starts 1 um inside the rail.

Shared gate tracks of the output latch
   The output latch's xmpq and xmnq fingers (l of 0.4 and 0.45 um) share gate nets column by column, and their two
   vias on one track fell 0.025 to 0.1 um apart and merged into shapes that fail V1.a. A via closer than 0.6 um to
   one on the same track is now replaced by metal1 to it, and the middle band takes one row's own gate nets lowest,
   shared ones next and the other row's own highest, so that no gate drop crosses another net's.

Offset on the extracted comparator
   Over seeds 1 to 30 the extracted comparator gives an offset sigma of 0.608, 0.589 and 0.734 mV at tt, slow and
   fast (signoff/comparator.toml), and at tt 0.73 mV over seeds 31 to 60, against 0.955 and 1.02 mV on the
   schematic over the same seeds. Its wiring capacitance is not the reason (0.617 mV with every capacitor removed);
   the cause was not found. On the schematic, seed 60 at tt stops with a time step too small at node out at
   3.2506 us, just after a clock edge; the extracted netlist ran all 150 seeds tried.

Drawn DAC
---------

Array
   The trim DAC's 169 units (1u/10u) lie in one 13 by 13 common-centroid array in a ring of dummies tied to VDD.
   Every group is point-symmetric about the half-step unit at the centre; each row takes at most five groups,
   whose drains run on metal3 tracks to one trunk a group at the right. The cascodes lie in two rows below, each
   bit's switch pair under its cascode. KLayout's DRC failed twice on the first build: NW.e1 on the array's ntap
   rails (the well now reaches 0.7 um past them, for the 0.62 um that thick oxide asks), and M2.b on a 0.18 um notch
   where the output riser ran beside a drain via of the base cascode (the riser now stands on a drain strip).

Extracted units in the whole circuit
   Magic's netlist of the drawn DAC holds 416 transistors (each unit, each cascode finger and the 56 dummies)
   against 35 in the schematic. A whole-circuit start-up at tt with it took 162 s of CPU against 67 s with the
   DAC's schematic, which the 39 start-ups of a CI run can't afford. scripts/merge_extracted.py merges the
   transistors that share all four nets, their model and their length into one, as the schematic draws them, and
   drops the dummies, keeping every capacitor; signoff takes the result through the DAC's ``extracted`` key and
   checks it against the schematic. The same start-up took 72 s with it and gave the same Iout (9.89339 uA) and
   code. A merged group draws one mismatch sample, as the schematic's multi-finger device does.
