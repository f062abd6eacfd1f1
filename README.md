# jointroot-bias

jointroot-bias is a 10 uA master bias current reference for a power-management chip on IHP SG13G2. Every analog
device is an sg13_hv MOS or a kit resistor or capacitor, and it runs from 3.0 to 3.6 V over -40 to 125 C. A
square-root translinear core takes the geometric mean of a current proportional to the PMOS mobility (I1) and one
inversely proportional to it (I2), so mobility and Cox cancel and the output follows (Vint - 2|Vtp|)/R. At start-up
a successive-approximation sequencer trims the output with a 5-bit DAC against an off-chip 100 kOhm resistor.

```
             VDD 3.0-3.6 V                                          VDDD 1.2 V
   +-------+   +----------+   Vint   +--------+  I1  +-----------+     +---------------+
   | vref  |-->| vint_reg |--------->| i1_gen |----->|           |     | sar_sequencer |<-- CLK, POR_N, EN
   | Vx    |   | + divider|<- VTRIM  +--------+      | sqrt_core |     | (Icarus in    |<-- OVR, OVR_CODE
   +-------+   +----------+          +--------+  I2  | M1..M4    |     |  d_cosim)     |--> CODE, DONE
                                     | i2_gen |----->| Io=k*sqrt |     +---------------+
                                     | (rsil) |      |  (I1*I2)  |        | CODE, CAL, CMP_EN, CMP_CLK
                                     +--------+      +-----------+        v (level_up)
                                                          | Io       +---------+
                                                          +--------->| out_dac |--> IOUT (after DONE)
                                                                     | 5 bits  |--> RCAL (100 kOhm, 10 pF)
                                                                     +---------+       |
                                          VREFCAL 1.0 V --> comparator <---------------+
                                                               | (level_down) --> sequencer
```

## Results

The figures below are from one `.ci/run` on a clean clone of commit c88055f at the path
/tmp/CI_Run22/JointRoot-Bias, on 2026-12-27, with an empty HOME and a copy of the shared lock beside it, whose
sign-off values (build/signoff/jointroot_bias/spec/values.csv) are byte for byte those of the `.ci/run` on commit
05d0ec4 (/tmp/CI_Run21/JointRoot-Bias), from which the datasheet was written. It passed all 25 steps and ran
`signoff run` on the six configurations, which ended with `SIGNOFF PASS` on comparator, i1_gen, i2_gen,
jointroot_bias, out_dac and sqrt_core. Every binding row is met at every corner, and so is every project row, the
power-down rows among them. Two stretch goals are missed, and `signoff/pending` lists them with one item of the
sign-off tool (the floating resistor bodies of i2_gen's extracted netlist, for which the whole-circuit rows take
the project's merged netlist). The datasheet, doc/datasheet.md, holds the whole table of the run on 05d0ec4 with the
view of each row, the curves, the model's records and the layout.

| Row | Limit | Worst | Where |
|---|---|---|---|
| calibrated Iout, every corner | 9.7 to 10.3 uA | 10.07 uA | fast |
| calibrated Iout, 10 mismatch samples a corner | 9.7 to 10.3 uA | 9.91 uA (greatest 10.07 uA) | fast sample 8 |
| calibrated Iout at VTRIM 0 and 15 | 9.7 to 10.3 uA | 10.08 uA (least 10.00 uA) | fast, VTRIM 15 |
| drift, box method, -40 to 125 C, VTRIM 8 | at most 200 ppm/C | 64.5 ppm/C | fast |
| drift with mismatch, 10 samples at tt, VTRIM 8 | at most 200 ppm/C | 118 ppm/C | tt sample 6 |
| drift after the second-temperature trim | at most 80 ppm/C | 58.9 ppm/C | tt |
| drift after the trim, 10 samples at tt | at most 80 ppm/C | 58.6 ppm/C | tt sample 9 |
| calibrated Iout after the trim, corners and 10 samples at tt | 9.7 to 10.3 uA | 10.08 uA | tt |
| Vint step between adjacent VTRIM codes | at least 5 mV | 6.36 mV | fast |
| smallest saturation margin under Vint, VTRIM 0, 8 and 15 | at least 0.1 V | 0.104 V | slow, VTRIM 0 |
| the same at ff, bcs, 3.0 V and -40 C | at least 0.1 V | 0.109 V | fast at 3.0 V and -40 C |
| line regulation, 3.0 to 3.6 V (levels read within 10 us of each supply step, settling included) | at most 2 % | 0.718 % | fast |
| Vint loop phase margin, VTRIM 0, 8 and 15 | at least 55 deg | 71.7 deg | fast |
| output current noise, 0.1 Hz to 100 kHz | at most 1000 ppm of 10 uA | 499 ppm | fast |
| supply rejection at 0.1 Hz and 1 kHz, and at 0.1 Hz at 3.0, 3.3 and 3.6 V | at least 34 dB | 39.1 dB | tt and fast at 3.6 V |
| supply current, tt, 3.3 V, 27 C | at most 130 uA | 34.0 uA | tt |
| comparator offset sigma, 30 samples | at most 3 mV | 0.911 mV | fast |
| VDD current with EN low, tt and 27 C | at most 0.1 uA | 0.00285 uA | tt |
| VDD current with EN low, every corner | at most 1 uA | 0.0223 uA | fast |
| EN rising to DONE with Iout within 1 % of before | at most 25 us | 17.5 us | slow |
| code after the wake-up against before | 0 codes | 0 | every corner |
| Iout with OVR_CODE 8 against 16, through the level shifters | 0.862 to 0.882 | 0.872 | every corner |
| calibrated Iout after a start-up from EN | 9.7 to 10.3 uA | 10.07 uA | fast |
| DAC step, whole circuit and DAC alone | 1.45 to 1.77 % | 1.614 % | fast |
| model against transistors, calibrated Iout | at most 1.5 % | 0.054 % | tt |
| model's own search against the transistors' code | at most 1 code | 0 | every corner |
| logic testbench failures, unknown outputs | 0 | 0 and 0 | Icarus |
| flow slack at slow and fast, violations | at least 0 ns, 0 | 0.374 and 0.0948 ns, 0 | OpenROAD |
| core's own loop, 10 % step of I2: overshoot, settling to 1 % | at most 10 %, 5 us | 6.37 %, 0.61 us | fast, core alone |
| I1 against the square law, i1_gen alone | -1 to 1 % | -0.297 % | slow |
| I2 from a supply ramp, i2_gen alone | 0.6 to 1.8 uA | 0.953 uA (greatest 1.15 uA) | slow |
| comparator offset sigma, comparator alone, 30 samples | at most 3 mV | 0.608 mV | tt |
| spread before calibration (stretch) | 8.5 to 11.5 uA | 11.8 uA, 3 of 30 outside | fast sample 6 |
| drift with mismatch at VTRIM 8 (stretch) | at most 80 ppm/C | 118 ppm/C, 1 of 10 above | tt sample 6 |

Every whole-circuit row runs on transistors with the five drawn blocks extracted (capacitance only): the core and
i1_gen from signoff's extraction, the comparator, the DAC and i2_gen from build/merged/NAME.spice (see Layout), and
vref, vint_reg, the divider, the level shifters and the kit's cells from their schematics; signoff writes "on the
schematic" in its Status column for these rows because those blocks are schematics. The rows of the drawn blocks
alone run on signoff's own extraction of each. The seven planted faults of jointroot_bias.toml were each caught, `dac_bits_crossed` by the project row `override_step` (1.147 with the fault, 0.872 without), and so was the layout fault of each drawn block, by LVS.

Before the second-temperature trim the ten samples at tt drift 57.0 to 118 ppm/C, so the stretch row on drift with
mismatch (80 ppm/C) is still missed in one sample; after the trim they drift 53.8 to 58.6 ppm/C. The records of the
model (doc/records/) were written before the power-down and the drawn comparator and DAC, whose netlists they do
not read; each names its commit.

CPU time on this 8-core machine: that whole `.ci/run` took 16778 s user and 146 s system CPU, 38 min 56 s wall, of
which `signoff run signoff/jointroot_bias.toml` took 33 min 51 s for its rows and 3 min 22 s for its faults; the
test steps run side by side, and the five drawn blocks' own configurations beside the whole circuit's. The benches
of jointroot_bias.toml took, by the run folders of that run (each run's wall time from its first file to its last,
one ngspice thread a run except the drift and model benches, which run two):

| Bench | Runs | Sum of run times (s) | Longest run (s) | Share |
|---|---|---|---|---|
| startup | 39 | 6164 | 215 | 38.7 % |
| tc | 13 | 6118 | 506 | 38.4 % |
| wake | 3 | 667 | 236 | 4.2 % |
| branch | 13 | 541 | 89 | 3.4 % |
| line | 3 | 539 | 347 | 3.4 % |
| model | 3 | 488 | 170 | 3.1 % |
| comparator | 93 | 461 | 8 | 2.9 % |
| psrr | 12 | 251 | 37 | 1.6 % |
| override | 3 | 185 | 75 | 1.2 % |
| flow | 1 | 144 | 144 | 0.9 % |
| power_down | 3 | 134 | 76 | 0.8 % |
| vint_loop | 3 | 82 | 31 | 0.5 % |
| slowramp | 3 | 82 | 35 | 0.5 % |
| noise | 3 | 51 | 25 | 0.3 % |
| level_up, logic, trim | 14 | 24 | 4 | 0.2 % |

A deck's run time moves from one run to another on this machine: the run on 05d0ec4 took 28 min 41 s wall, with
`line` at slow 265 s against 347 s here, and the project's CI took 43 min on commit bc8e316 against 27 min on
fac0c35. Each bench's time-out in jointroot_bias.toml is at least three times its longest run in the run on 05d0ec4
(doc/design_notes.rst, Line at slow near its time-out).

The drift points of `tc` load the sequencer's held outputs (benches/held_sequencer.sv) in its place, so that a point
needs no clock, and gave the same currents to six digits as the clocked points (doc/design_notes.rst, CI time with
five drawn blocks).

## Layout

Five blocks are drawn, each by one klayout.db script that places the kit's PCells (library SG13_dev) and wires
them by coordinates, with no router or generator library: layout/sqrt_core.py, layout/i1_gen.py, layout/i2_gen.py,
layout/comparator.py and layout/out_dac.py. `make layout` writes build/gds/NAME.gds and doc/NAME_layout.png for
each. Each drawn block has its own configuration of kind analog (signoff/NAME.toml, with the locked corners of
signoff/NAME.limits.toml), one row on the block alone and a planted layout fault that LVS catches. All five have
their layout keys in signoff/jointroot_bias.toml, so every whole-circuit row runs on their extracted netlists
(capacitance only). The core, i1_gen and the comparator run on signoff's own extraction. For the DAC and i2_gen
the whole-circuit rows take build/merged/NAME.spice, which `make merged` writes from signoff's extraction with
scripts/merge_extracted.py and which signoff matches against the schematic through the cell's `extracted` key: the
DAC's 416 extracted transistors (every unit, finger and dummy) are merged into the schematic's 35, keeping every
capacitor, because they made a whole-circuit start-up 2.4 times as long; i2_gen's rsil stripe bodies, each a net
that only capacitors reach in Magic's netlist, are joined to the stripe head each couples to most, because they
failed operating points and stalled transients, and that case stands in `signoff/pending` as an item of the
sign-off tool. The blocks' own configurations sign off signoff's extraction of each block alone. The estimated wire
loads of the top netlist stay only on the nets between blocks (i1, i2, io, b1 to b3, the controls and the pins),
whose wiring no drawn block holds, since there is no top cell yet.

![drawn square-root core](doc/sqrt_core_layout.png)

The square-root core keeps its translinear rows: M1 and M4 (five fingers each) share the Vint well in the order
ABBAABBAAB, M3 and M2 (ten fingers each) share the node c well as ABBA five times, each row with a dummy finger at
each end and n-taps along both long sides, and mf in its own well. Below them, the seven 8u/20u sinks sit in rows
crossed AB over BA so that each input mirror's two sinks share one centroid, and the Io mirror's three sinks are
centred on its middle row. Each row ends in its cascode, and the three bias replicas sit in two rows under the
mirrors, with substrate ties between the groups. The 40 by 40 um MIM capacitor is at the right. The ports vint, vss,
i1, i2, io and b1 to b3 and the inner nets a, c, d, e, f, s1i, s1o, s2i, s2o, s3i, s4 and so are labelled on metal,
so that benches read the core's operating point from node voltages (benches/core_probe.inc).

![drawn I1 generator](doc/i1_gen_layout.png)

i1_gen holds M5, M8 and the two bias copies in one Vint well as two rows of single 3u/10u fingers, D A C B D over
D B E A D (A is M5, B M8, C M8b, E M8c, D a dummy), so that M5 and M8 are crossed with one centroid; M6 sits in its
own well on g5 above the centre column. g5 is labelled for the benches' replica of M8.

![drawn I2 generator](doc/i2_gen_layout.png)

i2_gen places the ratio pair as an mpa well at each end of the mpb well ([D A] [D B x8 D] [A D]), with one centroid
for both devices, the NMOS mirror as D A B A B D, the cascodes, replicas, start-up devices and output copy in rows
above, and the rsil resistor as 92 stripes of 105 um in blocks D1 C1 B1 A1 A2 B2 C2 D2 (A to D are xr1 to xr4), each
block a serpentine of neighbouring stripes, with a dummy stripe at each end. The inner nets gp, gn, vbp, vbn, st and
sb are labelled. Its power-down devices (the series switch of the start-up pull-up, the four parks, the clamp and
its inverter) sit beside the start-up source above the channel.

![drawn comparator](doc/comparator_layout.png)

The comparator's input pair is ABBAABBA and its mirror image in the tail well, with a dummy at each end, so both
devices share one centroid; its second stage is drawn the same way. The latch and the output latch are one half
mirrored about one axis with partner nets on shared track levels, and the four rhigh loads lie side by side in one
orientation, each folded in four stripes.

![drawn trim DAC](doc/out_dac_layout.png)

The DAC's 169 unit devices (12 input, 92 base, 1 half step, 62 in the bits and 2 bias) form one 13 by 13 array in a
ring of dummies. The half-step unit is the centre and every group is point-symmetric about it, so each group's
centroid is the array's; the script asserts the counts, the centroids and that the second moments of every group of
four or more units lie within 5 % of the array's. The cascodes and switches sit in two rows below, each bit's
switch pair under its cascode.

## Model

model/jointroot_model.sv is a real-number SystemVerilog model of the analog chain at one corner, with temperatures
in kelvin against T0 = 300.15 K:

    Vint = G(VTRIM) (VGS0 + VR0 vr + Vreg) (1 + A1 dT + A2 dT^2) (1 + S (VDD - 3.3)),   G = GAIN8 / (1 - STEP (VTRIM - 8))
    X    = Vint - 2 Vtp + Vx,   Vtp = VTP0 - KT dT - KT2 dT^2
    I1   = B1 (T/T0)^-(M1 + M1B ln(T/T0)) X^2
    I2   = I20 (T/T0)^(M2 + M2B ln(T/T0)) r^-P (1 + S2 (VDD - 3.3)) (1 + e2 (1 + I2_TC dT))
    Io   = K (T/T0)^(MK + MKB ln(T/T0)) sqrt(I1 I2) (I1/I2)^Q exp(Voffset / (2 N kT/q)) (1 + em (1 + MIRROR_TC dT))
    Iout = Io (92 + 2 CODE + half) / 12 GAIN (1 + SD (VDD - 3.3)),   half = 1 once CAL has fallen

G follows the divider, whose resistance below the tap falls by one step resistor a code. r and vr are draws of the
i2_gen resistor and of the vref resistor term against their corner values; Vreg, Vx and Voffset are offsets of the
regulator's input, of X in i1_gen's pair and of the core's loop; e2 and em are the relative errors of i2_gen and
of the core's mirrors, whose change with temperature the attribution bench measured. model/jointroot_system.sv puts the sequencer's RTL around it, with the RCAL pin as
100 kOhm and 10.2 pF and the comparator against VREFCAL plus its offset. The model bench (benches/model.py, bench
`model`) runs the block decks at the corner through signoff's header and netlist (Vint with its load against
temperature, supply and tap; I1, I2 and Io on a set Vint; a replica of a core device for N; i2_gen at the three
resistor corners for P; the DAC at every code; the comparator), fits the parameters (model/fit.py), runs the
whole-circuit start-up on the transistors with the five drawn blocks extracted, and runs the model at that code
through OVR_CODE. The model takes EN: while it is low IOUT and the RCAL current are 0. It prints `error_pct` for `model_agreement` and `code_diff`, the distance of the model's own search from
the transistors' code, for the project row `model_search`.

## Sequencer and flow

rtl/sar_sequencer.sv is the calibration sequencer. EN enters it through a synchroniser that EN low or POR clears
at once, so that DONE and the comparator's enable drop with the clock stopped too; while EN is low no search runs
and CODE is kept. When EN rises it waits its 16 settling clocks, then raises DONE with the kept code if a search
completed with EN high since the last reset, or runs the whole search. Its testbench in tests/logic runs it around
the model over ten codes, eleven search thresholds, every override case, POR_N glitches and 20 power-down cases
(EN low when POR_N releases, EN falling mid-search, EN toggled after DONE, EN with OVR high, POR_N during
power-down), and checks every output for unknown values at each clock. flow/run.sh takes it through the kit's stock OpenROAD flow (flow/config.mk, constraints in
flow/sar_sequencer.sdc) with the slow and fast Liberty corners, then times the routed block with one corner loaded
at a time and a 5% derate (flow/sta.tcl), and reads the detailed router's violations.

## Tools

The project needs:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim and the Icarus shim | every bench |
| Icarus Verilog (`iverilog -g2012`, `vvp`) | the sequencer, in ngspice and in its own testbench |
| IHP SG13G2 under `$PDK_ROOT` | models, the kit's buffer cells and its KLayout PCells (library SG13_dev) |
| KLayout (`klayout -zz`) | draws the core, i1_gen, i2_gen, the comparator and the DAC in layout/NAME.py |
| OpenROAD-flow-scripts under `$FLOW_HOME` (OpenROAD, Yosys with read_slang) | the sequencer's place and route in flow/run.sh |
| Python 3 with the `klayout` package (PyPI) | scripts/kit_rules.py; `.ci/run` installs it where the interpreter lacks it |
| Python 3 with NumPy | the model's fit (model/fit.py) and the records (scripts/model_records.py) |
| Python 3 with the `matplotlib` package (PyPI) | the datasheet's plots (scripts/datasheet.py); `.ci/run` installs it where the interpreter lacks it |
| Python 3, GNU make | the benches' command scripts and the targets below |

`signoff run` ends with one line. SIGNOFF PASS is the only verdict that signs the design off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`, which CI prints.

## Set-up

Run the main job (supply ramp and calibration at tt), then the tests:

    make startup
    make test

`make test` builds the sequencer and the five drawn blocks' GDS, runs the measurement tests on known waveforms (with the trim stage of `tc` and the noise and supply-rejection decks) and on the kit's devices' noise, the check that
the replicas in benches/core_probe.inc copy the core's devices (model, sizes and nets) and that the attribution bench's copy of i2_gen copies its devices, the model's fit on block
figures with known parameters and its equations in Icarus (tests/test_model.py), the datasheet generator's parsers
(tests/test_datasheet.py), the tester's trim table reader on a written table, on one with bands of calibration codes and on broken ones (tests/test_trim_table.py), the readers of `make crossings` and `make drift-sweep` on made-up logs (tests/test_sweeps.py), the arithmetic of the model's records, of the table and of the drift attribution (tests/test_model_records.py), the merging of extracted netlists on made-up ones (tests/test_merge_extracted.py), the test of the deck writers and make targets from a checkout path with capital letters,
the kit rules script on drawn test cases and on each drawn block, the sequencer's testbench around the model, the
merged netlists of i2_gen and out_dac (`make merged`), and `signoff run` on every configuration in `signoff/`
(comparator.toml, i1_gen.toml, i2_gen.toml, jointroot_bias.toml, out_dac.toml and sqrt_core.toml),
which also runs the model
bench, the logic bench and the OpenROAD flow as benches of jointroot_bias.toml, then prints `signoff/pending`. `.ci/run` installs what the project takes from Debian and PyPI and
calls `make test`.

## Targets

| Target | What it prints |
|---|---|
| `make sim CORNER=ss TEMP=-40` | calibrated Iout, raw Iout and trim code, then I1, I2, Io and Vint of the analog chain |
| `make startup VDD_RAMP=10u` | settled Iout, the code, the time to DONE and to Iout within 1% after the ramp |
| `make wake CORNER=ff TEMP=125` | the VDD current in power-down, Iout and the code before a power-down of 20 us and after the wake-up, and the time from EN rising to DONE with Iout within 1 % of before; the part starts with EN low from reset and searches once EN rises |
| `make tc` | the code found at 27 C, Iout at -40, 27 and 125 C with that code frozen, and the box-method drift at VTRIM 8, then the same after the second-temperature trim (VTRIM from the tester's table, POR_N pulsed, a new search) |
| `make mc SEED=7` | Iout before calibration (code 16) and after, for one mismatch sample |
| `make noise CORNER=ff TEMP=125` | output current noise density at 10 Hz, 1 kHz and 100 kHz and its integral from 0.1 Hz to 100 kHz, on the chain after calibration with the code on static pins and the comparator off |
| `make psrr` | rejection of supply ripple on Iout at 0.1 Hz, 1 kHz and 100 kHz, on the same chain |
| `make logic` | the sequencer's self-checking testbench around the real-number model in Icarus, with its reset test |
| `make model-check CORNER=ss TEMP=-40` | the transistors' code and calibrated Iout (drawn blocks extracted), the model's Iout at that code, the model's own code and the difference in percent |
| `make model-yield` | calibration yield over 1,000 fixed-seed draws of R, Vr, core offset and comparator offset at tt, slow and fast, on the model; writes doc/records/model_yield.csv |
| `make model-codes` | Iout at every code from -40 to 125 C at tt, slow and fast, on the model; writes doc/records/model_codes.csv |
| `make trim-table` | the tester's table of the second-temperature trim, from the model fitted at each sign-off corner: for each band of the code that the first calibration finds at 27 C (one band a corner), the VTRIM code for each range of the 27 to 125 C slope; writes doc/records/trim_table.csv |
| `make model-trim` | the second-temperature trim over 1,000 fixed-seed draws at tt, slow and fast on the model: drift before and after, parts that the clamp limits, calibrated Iout after the trim; writes doc/records/model_trim.csv |
| `make trim CORNER=ss SEED=3` | the second-temperature trim of one part on the transistors with the drawn blocks extracted (SEED=0 or none is the nominal part): the code found at 27 C, the 27 to 125 C slope, the VTRIM code from the table and after the clamp, the drift before and after, and Iout after the new calibration |
| `make flow` | the sequencer through the kit's OpenROAD flow: worst setup and hold slack at the slow and fast Liberty corners with a 5% derate, routing violations |
| `make datasheet` | writes doc/datasheet.md and doc/plots/ from the last `signoff run` and the records |
| `make layout` | writes build/gds/NAME.gds and doc/NAME_layout.png for sqrt_core, i1_gen, i2_gen, comparator and out_dac from layout/NAME.py |
| `make merged` | writes build/merged/i2_gen.spice and build/merged/out_dac.spice from signoff's extracted netlists (scripts/merge_extracted.py), which the whole-circuit rows take |
| `make extract CORNER=ss TEMP=-40` | DRC, LVS and extraction of the five drawn blocks through signoff, then I1, I2, Io, Vint, the core's tracking and headroom in the analog chain and the core's gain at that corner, with the drawn blocks extracted |
| `make crossings` | the branch bench at ten crossings of process, supply, temperature and passives that the sign-off corners leave out, each at VTRIM 0, 8 and 15, with the drawn blocks extracted: the smallest vds - vdsat under Vint and its device; fails where one is below 0.1 V |
| `make drift-sweep` | the drift points of `tc` at tt, ss, ff, sf and fs, -40 and 125 C, VTRIM 0, 8 and 15 and five mismatch samples, each part calibrated at 27 C first, with the drawn blocks extracted; writes doc/records/drift_sweep.csv and fails where a run stops |
| `make build` (and `make all`, which adds `layout`) | compiles the sequencer for d_cosim into build/sar_sequencer.vvp |
| `make test` | the project's tests and `signoff run` on every configuration, as `.ci/run` calls it |
| `make clean` | removes build/ |

CORNER is one of tt, ss, ff, sf and fs (supply and passives follow it), TEMP lies from -40 to 125, SEED is 1 or
more, VTRIM (default 8) selects the Vint tap from 0 to 15, and CODE (default 16) is the DAC code that `noise` and
`psrr` hold on static pins. Anything else stops with an error. A target prints the figures of
a run only when the run has passed, and exits non-zero otherwise. `make sim`, `startup`, `wake`, `tc` and `mc` run
the drawn blocks from their schematics, as do `noise` and `psrr`; `make extract`, `crossings`, `drift-sweep`, `trim`,
`model-check`, `model-yield`, `model-codes`, `trim-table` and `model-trim` run the netlists of the five drawn blocks
that `signoff run` takes for every whole-circuit row (build/extracted/NAME.spice for the core and i1_gen,
build/merged/NAME.spice for the others), and make them first where they are missing.

The measurement of the kit rules runs on its own on each drawn block, as

    python3 scripts/kit_rules.py build/gds/sqrt_core.gds --cell sqrt_core --strict

and prints the largest distance from an N+ area outside a well to a substrate tie (LU.b, at most 20 um) and the
smallest margin of the spaces beside wide lines on Metal1 to Metal5 and TopMetal2.

## Pins

| Pin | Direction | Domain | Use |
|---|---|---|---|
| VDD, VSS | supply | 3.3 V | analog supply, 3.0 to 3.6 V, and ground |
| VDDD | supply | 1.2 V | logic supply, up before POR_N releases |
| IOUT | output | VDD | 10 uA sourced into the bias distribution once DONE is high |
| RCAL | analog | VDD | external 100 kOhm to VSS with 10 pF, carries the output during calibration |
| VREFCAL | input | VDD | 1.0 V calibration reference |
| VTRIM[3:0] | static input | VDD | Vint tap, 16 codes about 0.29 % of Vint apart, 8 is nominal, 0 lowest and 15 highest |
| CLK | input | VDDD | 1 MHz clock |
| POR_N | input | VDDD | power-on reset, active low, asynchronous |
| EN | input | VDDD | enable, active high; low parks every analog block with the code kept, high wakes it with that code after 16 clocks, or with a whole search if none completed with EN high |
| OVR, OVR_CODE[4:0] | input | VDDD | override enable and code |
| CODE[4:0], DONE | output | VDDD | trim code in use, calibration finished |

## Documents

- doc/design_review.rst: the review of the plan, each case with its fix and the run that covers it.
- doc/design_notes.rst: design failures met, with cause and fix, and the runs at the crossings of process, supply
  and temperature.
- doc/datasheet.md: the reference manual, with its plots in doc/plots/, written by `make datasheet`
  (scripts/datasheet.py).
- doc/records/: the model's long records and the tester's trim table, written by `make model-yield`, `make model-codes`,
  `make model-trim` and `make trim-table`.
- doc/sqrt_core_layout.png, doc/i1_gen_layout.png, doc/i2_gen_layout.png, doc/comparator_layout.png and
  doc/out_dac_layout.png: the drawn blocks, written by `make
  layout`.
- doc/records/drift_sweep.csv: the drift points over every process, written by `make drift-sweep`.
- signoff/pending: every row and part that is not met or not built yet, with its reason.
