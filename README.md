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

All figures are from the schematic (no block is drawn yet), at the sign-off corners tt (3.3 V, 27 C), slow (ss,
3.0 V, -40 C, passives wcs) and fast (ff, 3.6 V, 125 C, passives bcs). They were made by `signoff run
signoff/jointroot_bias.toml` on 2026-12-25, whose table is left in build/signoff/jointroot_bias/spec/table.md.

RESULTS_TABLE

CPU time, from the same run on this 8-core machine: CPU_TIMES

## Tools

The project needs:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim and the Icarus shim | every bench |
| Icarus Verilog (`iverilog -g2012`, `vvp`) | the sequencer, in ngspice and in its own testbench |
| IHP SG13G2 under `$PDK_ROOT` | models and the kit's buffer cells |
| Python 3, GNU make | the benches' command scripts and the targets below |

`signoff run` ends with one line. SIGNOFF PASS is the only verdict that signs the design off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`, which CI prints.

## Set-up

Run the main job (supply ramp and calibration at tt), then the tests:

    make startup
    make test

`make test` builds the sequencer, runs the measurement tests on known waveforms, the sequencer's testbench, and
`signoff run` on every configuration in `signoff/`, then prints `signoff/pending`. `.ci/run` installs what the
project takes from Debian and calls `make test`.

## Targets

| Target | What it prints |
|---|---|
| `make sim CORNER=ss TEMP=-40` | calibrated Iout, raw Iout and trim code, then I1, I2, Io and Vint of the analog chain |
| `make startup VDD_RAMP=10u` | settled Iout, the code, the time to DONE and to Iout within 1% after the ramp |
| `make tc` | the code found at 27 C, Iout at -40, 27 and 125 C with that code frozen, and the box-method drift |
| `make mc SEED=7` | Iout before calibration (code 16) and after, for one mismatch sample |
| `make logic` | the sequencer's self-checking testbench in Icarus |

CORNER is one of tt, ss, ff, sf and fs (supply and passives follow it), TEMP lies from -40 to 125, SEED is 1 or more,
and VTRIM (default 2) selects the Vint tap. Anything else stops with an error. `make layout`, `make extract`,
`make model-check`, `make flow` and `make datasheet` belong to parts that are not built yet and fail saying so.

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
- doc/design_notes.rst: design failures met, with cause and fix.
- signoff/pending: every row and part that is not met or not built yet, with its reason.
