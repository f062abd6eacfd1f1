Design notes
============

Each entry records a design failure met while building the first circuit: where it showed, why, and what changed.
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

Vint tap from the drift runs
   With the nominal tap at 2.35 V, ``tc`` gave 124, 143 and 111 ppm/C at tt, slow and fast, with the output highest
   at -40 C. The core's own measurement (``core_dc``) had put the flat point for a constant Vint at 2.25 V at tt, and
   Vint rises by about 0.11 mV/K, which moves that point up. The divider now puts code 2 at 2.31 V, and ``tc`` gives
   62, 70 and 59 ppm/C. The raw output at tt moved from 10.5 to about 10.1 uA, closer to the middle of the reach.

Simulation cost
---------------

Start-up run time
   The first ``startup`` run took 103 s of CPU at tt, over the 90 s aim. Nearly all of it is device evaluation, and
   the clock costs about 80 time points a period. The trapezoidal method with reltol 1e-3, a 75 us window and a 200 ns
   largest step give the same code and output (10.07 uA, code 13) in about 45 s at tt. The slow corner still took
   about 100 s until the solver options of the next entry.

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

TEMP on the make command line
   ``make sim CORNER=tt TEMP=27`` on a clone with no ``build`` folder stopped before any simulation, because make
   passes a variable given on its command line into the environment of every recipe, and iverilog took TEMP for its
   folder of temporary files. The Makefile now keeps TEMP out of the environment, and the temperature reaches the
   benches only as an argument.
