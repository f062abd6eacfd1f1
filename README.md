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

The figures below are from one `.ci/run` on a clean clone of commit 787d997 at the path /tmp/CI_Run/JointRoot-Bias,
on 2026-12-25, with an empty HOME, which ran `signoff run signoff/jointroot_bias.toml` and `signoff run
signoff/sqrt_core.toml`. The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, passives wcs) and fast (ff, 3.6
V, 125 C, passives bcs). The table is build/signoff/jointroot_bias/spec/table.md of that run with one column added,
Core, which names the square-root core's netlist in the row's bench: "extracted" is the netlist that signoff
extracts from build/gds/sqrt_core.gds (capacitance only), "not in bench" a bench of another block, "Icarus" the
sequencer's own testbench, and "not built" a part that does not exist yet. Every other block runs from its
schematic, which is why signoff writes "on the schematic" in Status. That run ended with the line `SIGNOFF OPEN
jointroot_bias (not signed off)`, so the design is not signed off; the rows not measured, the missed stretch goals
and the parts not built are listed in `signoff/pending`. The run before it, on commit 688ef10 (the same circuits and
benches, without the replica check), gave the same table.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Core |
|---|---|---|---|---|---|---|---|---|
| calibrated output current at typical | at least 9.7, at most 10.3 | 9.999 | uA | tt | 9.999 | 9.999 | met on the schematic | extracted |
| calibrated output current, within 3% of 10 uA at every corner | at least 9.7, at most 10.3 | 10.054 | uA | slow | 9.999 | 10.054 | met on the schematic | extracted |
| calibrated output current with mismatch at every corner | at least 9.7, at most 10.3 | 10.099 | uA | fast sample 5 | 9.9123 | 10.099 | met on the schematic | extracted |
| box-method drift from -40 to 125 C, code calibrated at 27 C and frozen | at most 200 | 70.515 | ppm/C | slow | 58.855 | 70.515 | met on the schematic | extracted |
| box-method drift, stretch goal | at most 80 | 70.515 | ppm/C | slow | 58.855 | 70.515 | met on the schematic (stretch) | extracted |
| calibrated output current change over a 3.0 to 3.6 V supply | at most 2 | 0.24753 | % | fast | 0.15694 | 0.24753 | met on the schematic | extracted |
| 3.3 V supply current after calibration, comparator off, one 10 uA output | at most 130 | 31.797 | uA | tt | 31.797 | 31.797 | met on the schematic | extracted |
| from the end of a 10 us supply ramp with a 1 MHz clock to done raised and Iout within 1% of final | at most 80 | 48.559 | us | slow | 48.551 | 48.559 | met on the schematic | extracted |
| self-biased blocks start on a slow supply ramp: output at the mid trim code lies inside the 25% trim range | at least 7.5, at most 12.5 | 11.634 | uA | fast | 9.0998 | 11.634 | met on the schematic | extracted |
| Vint loop phase margin with its real load | at least 55 | 76.359 | deg | fast | 76.359 | 84.394 | met on the schematic | extracted |
| input-referred offset sigma of the preamplifier and latch | at most 3 | 0.95521 | mV | tt, sigma of 30 samples | 0.95521 | 0.95521 | met on the schematic | not in bench |
| output current before calibration, at mid code, within 15% | at least 8.5, at most 11.5 | 12.135 | uA | fast sample 6 | 8.8153 | 12.135 | missed on the schematic (stretch) | extracted |
| real-number model against transistors on calibrated Iout, magnitude of the difference | at most 1.5 |  | % |  |  |  | not measured | not built |
| self-checking bench of the sequencer around the model | at most 0 | 0 |  | tt | 0 | 0 | met | Icarus |
| outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met | Icarus |
| worst setup or hold slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured | not built |
| worst setup or hold slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured | not built |
| routing violations of the placed and routed sequencer | at most 0 |  |  |  |  |  | not measured | not built |
| trim DAC step, inom/62 (1.61%), worst adjacent pair | at least 1.45, at most 1.77 | 1.6136 | % | tt | 1.6124 | 1.6136 | met on the schematic | not in bench |
| output at code 0 after calibration against inom, the output that code 16 gives during the search | at least -26, at most -24 | -25 | % | fast | -25 | -25 | met on the schematic | not in bench |
| output at code 31 after calibration against inom | at least 24, at most 26 | 25 | % | tt | 25 | 25 | met on the schematic | not in bench |
| I1 from i1_gen | at least 0.8, at most 1.2 | 0.92087 | uA | tt | 0.92087 | 0.92087 | met on the schematic | extracted |
| I2 from i2_gen | at least 0.8, at most 1.2 | 1.0415 | uA | tt | 1.0415 | 1.0415 | met on the schematic | extracted |
| Io from the square-root core | at least 0.85, at most 1.1 | 0.97548 | uA | tt | 0.97548 | 0.97548 | met on the schematic | extracted |
| regulated Vint at the nominal tap | at least 2, at most 2.8 | 2.3105 | V | tt | 2.3105 | 2.3105 | met on the schematic | extracted |
| smallest vds - vdsat of M8 and of every sink and cascode under Vint | at least 0.1 | 0.10321 | V | fast | 0.10321 | 0.15798 | met on the schematic | extracted |
| I1 at the core against its generator | at least -1, at most 1 | 0.01044 | % | tt | 0.0081233 | 0.01044 | met on the schematic | extracted |
| I2 at the core against its generator | at least -1, at most 1 | -0.013048 | % | fast | -0.013048 | 0.008645 | met on the schematic | extracted |
| smallest Vint step between adjacent VTRIM codes, which must rise from code 0 to code 3 | at least 5 | 13.296 | mV | fast | 13.296 | 13.703 | met on the schematic | extracted |
| calibrated output current with VTRIM at its end codes | at least 9.7, at most 10.3 | 9.9337 | uA | slow vtrim=3 | 9.9337 | 10.033 | met on the schematic | extracted |
| failures while the override is raised and lowered before, during and after a search (DONE never high on an uncalibrated code) | at most 0 | 0 |  | tt | 0 | 0 | met | Icarus |
| Vx of the reference after the slow supply ramp, which shows that vref itself started | at least 0.9, at most 1.2 | 0.99436 | V | fast | 0.99436 | 1.0637 | met on the schematic | extracted |
| change of V(RCAL) over the microsecond before the first comparator strobe, against its value there | at most 0.2 | 3.2968e-05 | % | slow | 0 | 3.2968e-05 | met on the schematic | extracted |
| input-referred offset sigma of the preamplifier and latch at the slow and fast corners | at most 3 | 1.1994 | mV | fast, sigma of 30 samples | 0.89218 | 1.1994 | met on the schematic | not in bench |
| comparator supply current with its enable low | at most 0.1 | 0.0029117 | uA | fast | 2.2401e-05 | 0.0029117 | met on the schematic | not in bench |
| box-method drift with mismatch, code calibrated at 27 C and frozen | at most 200 | 130.97 | ppm/C | tt sample 6 | 64.806 | 130.97 | met on the schematic | extracted |
| box-method drift with mismatch, stretch goal | at most 80 | 130.97 | ppm/C | tt sample 6 | 64.806 | 130.97 | missed on the schematic (stretch) | extracted |
| level_up delay, both edges | at most 50 | 4.0136 | ns | slow vdd=3.6 sample 3 | 3.9139 | 4.0136 | met on the schematic | not in bench |

The drawn core's own configuration ended with `SIGNOFF PASS sqrt_core` in the same run: DRC with no error, LVS
matched, and its one row passed: Io over the geometric mean of I1 and I2 at 1 uA each on the extracted core alone,
with limits 0.9 to 1.1. Its figures, 0.99932 to 1.0049 (at most 1.0049 at fast), are from the table of the run on
688ef10; that of the later run was overwritten by a `make extract` in the same clone.

CPU time on this 8-core machine: that whole `.ci/run` took 7299 s user and 57 s system CPU, 18 min 8 s wall (the run
on 688ef10 took 8729 s user, 21 min 33 s wall). One `startup` run at tt with the extracted core (`python3
scripts/ngrun.py benches/startup.sp --stand-in build/extracted/sqrt_core.spice`, one ngspice thread, after the CI
run on 688ef10, on an otherwise idle machine) took 71.0 s user and 0.5 s system CPU, 71.6 s wall.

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

`make test` builds the sequencer and the core's GDS, runs the measurement tests on known waveforms, the check that
the replicas in benches/core_probe.inc copy the core's devices (model, sizes and nets), the model's fit on block
figures with known parameters and its equations in Icarus (tests/test_model.py), the datasheet generator's parsers
(tests/test_datasheet.py), the test of the deck writers and make targets from a checkout path with capital letters,
the kit rules script on drawn test cases and on the core, the sequencer's testbench around the model, and `signoff
run` on every configuration in `signoff/` (jointroot_bias.toml and sqrt_core.toml), which also runs the model
bench, the logic bench and the OpenROAD flow as benches of jointroot_bias.toml, then prints `signoff/pending`. `.ci/run` installs what the project takes from Debian and PyPI and
calls `make test`.

## Targets

| Target | What it prints |
|---|---|
| `make sim CORNER=ss TEMP=-40` | calibrated Iout, raw Iout and trim code, then I1, I2, Io and Vint of the analog chain |
| `make startup VDD_RAMP=10u` | settled Iout, the code, the time to DONE and to Iout within 1% after the ramp |
| `make tc` | the code found at 27 C, Iout at -40, 27 and 125 C with that code frozen, and the box-method drift |
| `make mc SEED=7` | Iout before calibration (code 16) and after, for one mismatch sample |
| `make logic` | the sequencer's self-checking testbench around the real-number model in Icarus, with its reset test |
| `make model-check CORNER=ss TEMP=-40` | the transistors' code and calibrated Iout (extracted core), the model's Iout at that code, the model's own code and the difference in percent |
| `make model-yield` | calibration yield over 1,000 fixed-seed draws of R, Vr, core offset and comparator offset at tt, slow and fast, on the model; writes doc/records/model_yield.csv |
| `make model-codes` | Iout at every code from -40 to 125 C at tt, slow and fast, on the model; writes doc/records/model_codes.csv |
| `make flow` | the sequencer through the kit's OpenROAD flow: worst setup and hold slack at the slow and fast Liberty corners with a 5% derate, routing violations |
| `make datasheet` | writes doc/datasheet.md and doc/plots/ from the last `signoff run` and the records |
| `make layout` | writes build/gds/sqrt_core.gds and doc/sqrt_core_layout.png from layout/sqrt_core.py |
| `make extract CORNER=ss TEMP=-40` | DRC, LVS and extraction of the core through signoff, then I1, I2, Io, Vint, the core's tracking and headroom in the analog chain and the core's gain, on the extracted core at that corner |

CORNER is one of tt, ss, ff, sf and fs (supply and passives follow it), TEMP lies from -40 to 125, SEED is 1 or
more, and VTRIM (default 2) selects the Vint tap. Anything else stops with an error. A target prints the figures of
a run only when the run has passed, and exits non-zero otherwise. `make sim`, `startup`, `tc` and `mc` run the
core from its schematic, circuits/sqrt_core.spice; `make extract`, `model-check`, `model-yield` and `model-codes`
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
| VTRIM[1:0] | static input | VDD | Vint tap, 2 is nominal, 0 lowest and 3 highest |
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
- doc/records/: the model's long records, written by `make model-yield` and `make model-codes`.
- doc/sqrt_core_layout.png: the drawn core, written by `make layout`.
- signoff/pending: every row and part that is not met or not built yet, with its reason.
