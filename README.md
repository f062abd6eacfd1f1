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

The figures below are from one `.ci/run` on a clean clone of commit 215ba8b at the path
/tmp/CI_Run4/JointRoot-Bias, on 2026-12-25, with an empty HOME. It ran `signoff run signoff/jointroot_bias.toml`,
which ended with `SIGNOFF PASS jointroot_bias`, and `signoff run signoff/sqrt_core.toml`, which ended with `SIGNOFF
PASS sqrt_core`. Every binding row is met at every corner. Two stretch goals are missed and three crossings outside
the sign-off corners miss the headroom row, and `signoff/pending` lists them. The datasheet, doc/datasheet.md,
holds the whole table of that run with the view of each row, the curves, the model's records and the layout.

| Row | Limit | Worst | Where | View |
|---|---|---|---|---|
| calibrated Iout, every corner | 9.7 to 10.3 uA | 10.054 uA | slow | extracted core |
| calibrated Iout, 10 mismatch samples a corner | 9.7 to 10.3 uA | 10.096 uA (least 9.912 uA) | tt sample 8 | extracted core |
| drift, box method, -40 to 125 C | at most 200 ppm/C | 70.6 ppm/C | slow | extracted core |
| drift with mismatch, 10 samples at tt | at most 200 ppm/C | 131.0 ppm/C | tt sample 6 | extracted core |
| line regulation, 3.0 to 3.6 V | at most 2 % | 0.248 % | fast | extracted core |
| supply current, tt | at most 130 uA | 31.8 uA | tt | extracted core |
| start-up to ready after the ramp | at most 80 us | 48.6 us | slow | extracted core |
| Vint loop phase margin | at least 55 deg | 76.4 deg | fast | extracted core |
| comparator offset sigma, 30 samples | at most 3 mV | 0.955 mV (1.199 mV at fast) | tt | schematic |
| model against transistors, calibrated Iout | at most 1.5 % | 0.058 % | slow | model against extracted core |
| model's own search against the transistors' code | at most 1 code | 0 | every corner | model against extracted core |
| logic testbench failures, unknown outputs | 0 | 0 and 0 | Icarus | RTL around the model |
| flow slack with a 5 % derate, slow and fast | at least 0 ns | 0.374 and 0.0945 ns | hold at fast | OpenROAD flow |
| routing violations | 0 | 0 | | OpenROAD flow |
| spread before calibration (stretch) | 8.5 to 11.5 uA | 12.135 uA, 8 of 30 outside | fast sample 6 | extracted core |
| drift with mismatch (stretch) | at most 80 ppm/C | 131.0 ppm/C, 4 of 10 above | tt sample 6 | extracted core |

Extracted core means transistors, with the square-root core from the netlist that signoff extracts from
build/gds/sqrt_core.gds (capacitance only) and every other block from its schematic; signoff writes "on the
schematic" in its own Status column for these rows because the other blocks are schematics. The five planted faults
of jointroot_bias.toml were each caught. The crossed DAC bits move `model_agreement` to 13.1 % at slow and past its
limit at tt as well, while at fast the code found (7) has bits 4 and 3 equal, so the model and the transistors still
agree there. The sequencer's strobe slip fails `logic_bench` with 908 failures. The drawn core's own rows passed
in the same run (Io over the geometric mean of I1 and I2 from 0.99932 to 1.0049, limits 0.9 to 1.1), with DRC and
LVS clean and its layout fault caught by LVS.

CPU time on this 8-core machine: that whole `.ci/run` took 7868 s user and 67 s system CPU, 21 min 30 s wall. The
model bench takes about 100 s of CPU at a corner, most of it the transistor start-up, and the flow about 70 s. A
second `.ci/run` on a clean clone of commit 862233e at /tmp/CI_Run5/JointRoot-Bias, where the model bench and the
records share one compile of the model, again ended with `SIGNOFF PASS jointroot_bias` and `SIGNOFF PASS sqrt_core`,
with a values.csv equal to that of the run above, in 22 min 12 s wall and 8105 s user CPU.

## Layout

layout/sqrt_core.py draws the square-root core with klayout.db and the kit's PCells (library SG13_dev), placing and
wiring every shape by coordinates; `make layout` writes build/gds/sqrt_core.gds and doc/sqrt_core_layout.png.

![drawn square-root core](doc/sqrt_core_layout.png)

The cell is 97.8 by 95.7 um (9359.5 um2 in signoff's figure). At the top, M1 and M4 (five fingers each) share the Vint
well in the order ABBAABBAAB, which leaves their centroids a fifth of a finger pitch (1.04 um) apart; below them M3
and M2 (ten fingers each, 4 to 1 against M1 in size) share the node c well as ABBA five times, with one common
centroid. Each row ends in a dummy finger at each end, tied off, and has n-taps along both long sides. mf sits in its
own well to the right. At the bottom left are the seven NMOS sink and cascode legs of the I1, I2 and Io mirrors
between two substrate tie strips, then the three rhigh resistors that bias the input cascodes, and at the right the
40 by 40 um MIM capacitor. The ports vint, vss, i1, i2 and io and the inner nets a, c, d, e, f, g1 to g3, s1i, s1o,
s2i, s2o, s3i, s4 and so are labelled on metal in the top cell, so that benches read the core's operating point from
node voltages. signoff's extraction of that run gave 511.4 fF of wiring capacitance.

## Model

model/jointroot_model.sv is a real-number SystemVerilog model of the analog chain at one corner, with temperatures
in kelvin against T0 = 300.15 K:

    Vint = G(VTRIM) (VGS0 + VR0 vr) (1 + A1 dT + A2 dT^2) (1 + S (VDD - 3.3))
    I1   = B1 (T/T0)^-(M1 + M1B ln(T/T0)) (Vint - 2 Vtp)^2,   Vtp = VTP0 - KT dT - KT2 dT^2
    I2   = I20 (T/T0)^(M2 + M2B ln(T/T0)) r^-P (1 + S2 (VDD - 3.3))
    Io   = K (T/T0)^MK sqrt(I1 I2) (I1/I2)^Q exp(Voffset / (2 N kT/q))
    Iout = Io (92 + 2 CODE + half) / 12 GAIN (1 + SD (VDD - 3.3)),   half = 1 once CAL has fallen

r and vr are draws of the i2_gen resistor and of the vref resistor term against their corner values, and Voffset
is the core's loop offset. model/jointroot_system.sv puts the sequencer's RTL around it, with the RCAL pin as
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
| KLayout (`klayout -zz`) | draws the core in layout/sqrt_core.py |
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

`make test` builds the sequencer and the core's GDS, runs the measurement tests on known waveforms (with the trim stage of `tc` and the noise and supply-rejection decks) and on the kit's devices' noise, the check that
the replicas in benches/core_probe.inc copy the core's devices (model, sizes and nets), the model's fit on block
figures with known parameters and its equations in Icarus (tests/test_model.py), the datasheet generator's parsers
(tests/test_datasheet.py), the tester's trim table reader on a written table and on broken ones (tests/test_trim_table.py), the arithmetic of the model's records, of the table and of the drift attribution (tests/test_model_records.py), the test of the deck writers and make targets from a checkout path with capital letters,
the kit rules script on drawn test cases and on the core, the sequencer's testbench around the model, and `signoff
run` on every configuration in `signoff/` (jointroot_bias.toml and sqrt_core.toml), which also runs the model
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
| `make trim-table` | the tester's table of the second-temperature trim, from the model fitted at tt: the VTRIM code for each range of the 27 to 125 C slope; writes doc/records/trim_table.csv |
| `make model-trim` | the second-temperature trim over 1,000 fixed-seed draws at tt, slow and fast on the model: drift before and after, parts that the clamp limits, calibrated Iout after the trim; writes doc/records/model_trim.csv |
| `make trim CORNER=ss SEED=3` | the second-temperature trim of one part on the transistors with the extracted core (SEED=0 or none is the nominal part): the code found at 27 C, the 27 to 125 C slope, the VTRIM code from the table and after the clamp, the drift before and after, and Iout after the new calibration |
| `make flow` | the sequencer through the kit's OpenROAD flow: worst setup and hold slack at the slow and fast Liberty corners with a 5% derate, routing violations |
| `make datasheet` | writes doc/datasheet.md and doc/plots/ from the last `signoff run` and the records |
| `make layout` | writes build/gds/sqrt_core.gds and doc/sqrt_core_layout.png from layout/sqrt_core.py |
| `make extract CORNER=ss TEMP=-40` | DRC, LVS and extraction of the core through signoff, then I1, I2, Io, Vint, the core's tracking and headroom in the analog chain and the core's gain, on the extracted core at that corner |
| `make build` (and `make all`, which adds `layout`) | compiles the sequencer for d_cosim into build/sar_sequencer.vvp |
| `make test` | the project's tests and `signoff run` on every configuration, as `.ci/run` calls it |
| `make clean` | removes build/ |

CORNER is one of tt, ss, ff, sf and fs (supply and passives follow it), TEMP lies from -40 to 125, SEED is 1 or
more, VTRIM (default 8) selects the Vint tap from 0 to 15, and CODE (default 16) is the DAC code that `noise` and
`psrr` hold on static pins. Anything else stops with an error. A target prints the figures of
a run only when the run has passed, and exits non-zero otherwise. `make sim`, `startup`, `tc` and `mc` run the
core from its schematic, circuits/sqrt_core.spice, as do `noise` and `psrr`; `make extract`, `trim`, `model-check`, `model-yield`, `model-codes`, `trim-table` and `model-trim`
run its extracted netlist, as `signoff run` does for every row whose bench holds the core, and extract it first
where build/extracted/sqrt_core.spice is missing.

The measurement of the kit rules runs on its own as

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
- doc/sqrt_core_layout.png: the drawn core, written by `make layout`.
- signoff/pending: every row and part that is not met or not built yet, with its reason.
