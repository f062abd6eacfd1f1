# jointroot-bias

jointroot-bias is a 10 uA master bias current reference for a power-management chip on IHP SG13G2. Every analog
device is an sg13_hv MOS or a kit resistor or capacitor, and it runs from 3.0 to 3.6 V over -40 to 125 C. A
square-root translinear core takes the geometric mean of a current proportional to the PMOS mobility (I1) and one
inversely proportional to it (I2), so mobility and Cox cancel and the output follows (Vint - 2|Vtp|)/R. At start-up
a successive-approximation sequencer trims the output with a 5-bit DAC against an off-chip 100 kOhm resistor.

```
             VDD 3.0-3.6 V                                          VDDD 1.2 V
   +-------+   +----------+   Vint   +--------+  I1  +-----------+     +---------------+
   | vref  |-->| vint_reg |--------->| i1_gen |----->|           |     | sar_sequencer |<-- CLK, POR_N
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

The figures below are from one `.ci/run` on a clean clone of commit 9d8932a at the path
/tmp/CI_Run8/JointRoot-Bias, on 2026-12-26, with an empty HOME. It passed all 14 steps, ran `signoff run
signoff/jointroot_bias.toml`, which ended with `SIGNOFF PASS jointroot_bias`, and `signoff run
signoff/sqrt_core.toml`, which ended with `SIGNOFF PASS sqrt_core`. Every binding row is met at every corner, and so
is every project row. Two stretch goals are missed, three crossings outside the sign-off corners and trimmed parts
below VTRIM 8 at the fast corner miss the headroom target, and `signoff/pending` lists them. The datasheet,
doc/datasheet.md, holds the whole table of that run with the view of each row, the curves, the model's records and
the layout. Two earlier clean-clone runs, on commits 1a409c9 and 8481085, gave the same values.csv; the first of
them failed one test of the datasheet generator, which read the drift bench's deck in its former layout and was
mended on commit 8e4fc73.

| Row | Limit | Worst | Where | View |
|---|---|---|---|---|
| calibrated Iout, every corner | 9.7 to 10.3 uA | 9.9265 uA | tt | extracted core |
| calibrated Iout, 10 mismatch samples a corner | 9.7 to 10.3 uA | 10.087 uA (least 9.925 uA) | fast sample 9 | extracted core |
| calibrated Iout at VTRIM 0 and 15 | 9.7 to 10.3 uA | 9.919 uA | fast, VTRIM 0 | extracted core |
| drift, box method, -40 to 125 C, VTRIM 8 | at most 200 ppm/C | 66.8 ppm/C | fast | extracted core |
| drift with mismatch, 10 samples at tt, VTRIM 8 | at most 200 ppm/C | 82.5 ppm/C | tt sample 6 | extracted core |
| drift after the second-temperature trim | at most 80 ppm/C | 66.1 ppm/C | fast | extracted core |
| drift after the trim, 10 samples at tt | at most 80 ppm/C | 68.0 ppm/C | tt sample 2 | extracted core |
| calibrated Iout after the trim, corners and 10 samples at tt | 9.7 to 10.3 uA | 9.9265 uA | tt | extracted core |
| Vint step between adjacent VTRIM codes | at least 5 mV | 6.36 mV | fast | extracted core |
| smallest saturation margin under Vint, VTRIM 8 | at least 0.1 V | 0.1009 V | fast | extracted core |
| line regulation, 3.0 to 3.6 V | at most 2 % | 0.249 % | fast | extracted core |
| Vint loop phase margin, VTRIM 0, 8 and 15 | at least 55 deg | 71.7 deg | fast | extracted core |
| output current noise, 0.1 Hz to 100 kHz | at most 1000 ppm of 10 uA | 550 ppm | fast | extracted core |
| supply rejection at 0.1 Hz and 1 kHz | at least 34 dB | 40.4 dB | fast | extracted core |
| model against transistors, calibrated Iout | at most 1.5 % | 0.024 % | tt | model against extracted core |
| model's own search against the transistors' code | at most 1 code | 0 | every corner | model against extracted core |
| logic testbench failures, unknown outputs | 0 | 0 and 0 | Icarus | RTL around the model |
| spread before calibration (stretch) | 8.5 to 11.5 uA | 11.84 uA, 7 of 30 outside | fast sample 4 | extracted core |
| drift with mismatch at VTRIM 8 (stretch) | at most 80 ppm/C | 82.5 ppm/C, 3 of 10 above | tt sample 6 | extracted core |

Extracted core means transistors, with the square-root core from the netlist that signoff extracts from
build/gds/sqrt_core.gds (capacitance only) and every other block from its schematic; signoff writes "on the
schematic" in its own Status column for these rows because the other blocks are schematics. The six planted faults
of jointroot_bias.toml were each caught, among them an inverted bit 3 of the Vint tap tree, which `vint_trim_step`
catches. The drawn core's own rows passed in the same run, with DRC and LVS clean and its layout fault caught by LVS.

The second-temperature trim moves the drift of the ten samples at tt from 55.6 to 82.5 ppm/C before it to 51.2 to
68.0 ppm/C after it, and the model's 1,000 draws a corner (doc/records/model_trim.csv) from a 99th percentile of
139.8, 139.6 and 153.7 ppm/C at tt, slow and fast to 65.7, 62.6 and 76.9 ppm/C, with 0, 7 and 1 parts limited by
the clamp.

CPU time on this 8-core machine: that whole `.ci/run` took 10502 s user and 108 s system CPU, 28 min 38 s wall. The
run on 1a409c9 took 10124 s and 27 min 57 s. The run on 8481085, with the drift bench listed first in the
configuration, took 10543 s and 31 min 20 s, over the 30 minutes that CI aims at; signoff started the drift runs
no earlier, so the configuration's order went back to that of 1a409c9. One
`tc` run with the trim stage takes about 330 s of CPU (3585 s over the 11 runs of `signoff sim
signoff/jointroot_bias.toml tc --corner tt --samples 10` on commit 0ab0909), against about 285 s for the drift
alone on the former decks, whose drift points now cost half as much.

## Layout

Three blocks are drawn, each by one klayout.db script that places the kit's PCells (library SG13_dev) and wires
them by coordinates, with no router or generator library: layout/sqrt_core.py, layout/i1_gen.py and layout/i2_gen.py.
`make layout` writes build/gds/NAME.gds and doc/NAME_layout.png for each. Each drawn block has its own configuration
of kind analog (signoff/NAME.toml, with the locked corners of signoff/NAME.limits.toml), one row on the block alone
and a planted layout fault that LVS catches, and its layout key in signoff/jointroot_bias.toml, so every
whole-circuit row runs on the three extracted netlists. Extraction is capacitance only. The estimated wire loads
of the top netlist stay on the nets between blocks (i1, i2, io, b1 to b3 and the others), which no drawn block
holds.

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
sb are labelled.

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
whole-circuit start-up on the transistors with the extracted core, and runs the model at that code through
OVR_CODE. It prints `error_pct` for `model_agreement` and `code_diff`, the distance of the model's own search from
the transistors' code, for the project row `model_search`.

## Sequencer and flow

rtl/sar_sequencer.sv is the calibration sequencer. Its testbench in tests/logic runs it around the model over ten
codes, eleven search thresholds, every override case and POR_N glitches, and checks every output for unknown values
at each clock. flow/run.sh takes it through the kit's stock OpenROAD flow (flow/config.mk, constraints in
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
| KLayout (`klayout -zz`) | draws the core, i1_gen and i2_gen in layout/NAME.py |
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

`make test` builds the sequencer and the three drawn blocks' GDS, runs the measurement tests on known waveforms (with the trim stage of `tc` and the noise and supply-rejection decks) and on the kit's devices' noise, the check that
the replicas in benches/core_probe.inc copy the core's devices (model, sizes and nets) and that the attribution bench's copy of i2_gen copies its devices, the model's fit on block
figures with known parameters and its equations in Icarus (tests/test_model.py), the datasheet generator's parsers
(tests/test_datasheet.py), the tester's trim table reader on a written table and on broken ones (tests/test_trim_table.py), the arithmetic of the model's records, of the table and of the drift attribution (tests/test_model_records.py), the test of the deck writers and make targets from a checkout path with capital letters,
the kit rules script on drawn test cases and on each drawn block, the sequencer's testbench around the model, and
`signoff run` on every configuration in `signoff/` (i1_gen.toml, i2_gen.toml, jointroot_bias.toml and sqrt_core.toml),
which also runs the model
bench, the logic bench and the OpenROAD flow as benches of jointroot_bias.toml, then prints `signoff/pending`. `.ci/run` installs what the project takes from Debian and PyPI and
calls `make test`.

## Targets

| Target | What it prints |
|---|---|
| `make sim CORNER=ss TEMP=-40` | calibrated Iout, raw Iout and trim code, then I1, I2, Io and Vint of the analog chain |
| `make startup VDD_RAMP=10u` | settled Iout, the code, the time to DONE and to Iout within 1% after the ramp |
| `make tc` | the code found at 27 C, Iout at -40, 27 and 125 C with that code frozen, and the box-method drift at VTRIM 8, then the same after the second-temperature trim (VTRIM from the tester's table, POR_N pulsed, a new search) |
| `make mc SEED=7` | Iout before calibration (code 16) and after, for one mismatch sample |
| `make noise CORNER=ff TEMP=125` | output current noise density at 10 Hz, 1 kHz and 100 kHz and its integral from 0.1 Hz to 100 kHz, on the chain after calibration with the code on static pins and the comparator off |
| `make psrr` | rejection of supply ripple on Iout at 0.1 Hz, 1 kHz and 100 kHz, on the same chain |
| `make logic` | the sequencer's self-checking testbench around the real-number model in Icarus, with its reset test |
| `make model-check CORNER=ss TEMP=-40` | the transistors' code and calibrated Iout (extracted core), the model's Iout at that code, the model's own code and the difference in percent |
| `make model-yield` | calibration yield over 1,000 fixed-seed draws of R, Vr, core offset and comparator offset at tt, slow and fast, on the model; writes doc/records/model_yield.csv |
| `make model-codes` | Iout at every code from -40 to 125 C at tt, slow and fast, on the model; writes doc/records/model_codes.csv |
| `make trim-table` | the tester's table of the second-temperature trim, from the model fitted at each sign-off corner: for each band of the code that the first calibration finds at 27 C (one band a corner), the VTRIM code for each range of the 27 to 125 C slope; writes doc/records/trim_table.csv |
| `make model-trim` | the second-temperature trim over 1,000 fixed-seed draws at tt, slow and fast on the model: drift before and after, parts that the clamp limits, calibrated Iout after the trim; writes doc/records/model_trim.csv |
| `make trim CORNER=ss SEED=3` | the second-temperature trim of one part on the transistors with the extracted core (SEED=0 or none is the nominal part): the code found at 27 C, the 27 to 125 C slope, the VTRIM code from the table and after the clamp, the drift before and after, and Iout after the new calibration |
| `make flow` | the sequencer through the kit's OpenROAD flow: worst setup and hold slack at the slow and fast Liberty corners with a 5% derate, routing violations |
| `make datasheet` | writes doc/datasheet.md and doc/plots/ from the last `signoff run` and the records |
| `make layout` | writes build/gds/NAME.gds and doc/NAME_layout.png for sqrt_core, i1_gen and i2_gen from layout/NAME.py |
| `make extract CORNER=ss TEMP=-40` | DRC, LVS and extraction of the three drawn blocks through signoff, then I1, I2, Io, Vint, the core's tracking and headroom in the analog chain and the core's gain at that corner, with the core and i1_gen extracted |
| `make crossings` | the branch bench at ten crossings of process, supply, temperature and passives that the sign-off corners leave out, each at VTRIM 0, 8 and 15, with the core and i1_gen extracted: the smallest vds - vdsat under Vint and its device; fails where one is below 0.1 V |
| `make drift-sweep` | the drift points of `tc` at tt, ss, ff, sf and fs, -40 and 125 C, VTRIM 0, 8 and 15 and five mismatch samples, each part calibrated at 27 C first, with the core and i1_gen extracted; writes doc/records/drift_sweep.csv and fails where a run stops |
| `make build` (and `make all`, which adds `layout`) | compiles the sequencer for d_cosim into build/sar_sequencer.vvp |
| `make test` | the project's tests and `signoff run` on every configuration, as `.ci/run` calls it |
| `make clean` | removes build/ |

CORNER is one of tt, ss, ff, sf and fs (supply and passives follow it), TEMP lies from -40 to 125, SEED is 1 or
more, VTRIM (default 8) selects the Vint tap from 0 to 15, and CODE (default 16) is the DAC code that `noise` and
`psrr` hold on static pins. Anything else stops with an error. A target prints the figures of
a run only when the run has passed, and exits non-zero otherwise. `make sim`, `startup`, `tc` and `mc` run the
drawn blocks from their schematics, as do `noise` and `psrr`; `make extract`, `crossings`, `drift-sweep`, `trim`,
`model-check`, `model-yield`, `model-codes`, `trim-table` and `model-trim` run their extracted netlists, as `signoff
run` does for every whole-circuit row, and extract them first where build/extracted/NAME.spice is missing.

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
- doc/sqrt_core_layout.png, doc/i1_gen_layout.png and doc/i2_gen_layout.png: the drawn blocks, written by `make
  layout`.
- doc/records/drift_sweep.csv: the drift points over every process, written by `make drift-sweep`.
- signoff/pending: every row and part that is not met or not built yet, with its reason.
