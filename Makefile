CORNER ?= tt
TEMP ?= 27
SEED ?= 7
VDD_RAMP ?= 10u
VTRIM ?= 8
CODE ?= 16
TABLE ?= doc/records/trim_table.csv
JOBS ?= $(shell nproc)
CONFIG := signoff/jointroot_bias.toml
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
PROCESSES := tt ss ff sf fs
NGRUN := python3 scripts/ngrun.py
DRAWN := sqrt_core i1_gen i2_gen comparator out_dac
# drawn blocks whose extracted netlists whole-circuit targets use, as signoff/jointroot_bias.toml does: MERGED ones
# through scripts/merge_extracted.py, which merges their parallel transistors and, for i2_gen, joins its rsil
# bodies' floating nets to their stripes
WHOLE := sqrt_core i1_gen
MERGED := out_dac i2_gen comparator
MERGE_FLAGS_i2_gen := --join-floating
EXTRACTED := $(WHOLE:%=build/extracted/%.spice) $(MERGED:%=build/merged/%.spice)
STAND_INS := $(EXTRACTED:%=--stand-in %)

# a recipe's pipeline fails with any of its commands, not only its last
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

# TEMP given on the command line would reach the tools' environment, where iverilog and python take it for the
# folder of temporary files
unexport TEMP

# supply and passives that go with each process
VDD_tt := 3.3
VDD_ss := 3.0
VDD_ff := 3.6
VDD_sf := 3.3
VDD_fs := 3.3
VDDD_tt := 1.2
VDDD_ss := 1.08
VDDD_ff := 1.32
VDDD_sf := 1.2
VDDD_fs := 1.2
RES_tt := typ
RES_ss := wcs
RES_ff := bcs
RES_sf := typ
RES_fs := typ
VDD ?= $(VDD_$(CORNER))
POINT = --process $(CORNER) --temp $(TEMP) --vdd $(VDD) --vddd $(VDDD_$(CORNER)) --res $(RES_$(CORNER))

.PHONY: merged wake drift-sweep crossings all build layout sim startup noise psrr tc trim check-corner check-trim-args mc logic test check-args extract model-check model-yield model-codes trim-table model-trim datasheet flow clean

all: build layout

build: build/sar_sequencer.vvp build/held_sequencer.vvp

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/drawing.py
	@mkdir -p build/gds
	$(KLAYOUT) -rd gds=$@ -rd png=doc/$*_layout.png -r $<

# extracted blocks for the targets that run them, with their logs beside each block's own sign-off folder
build/extracted/%.spice: build/gds/%.gds
	signoff extract signoff/$*.toml $* --out build/signoff/$*.extract

# drc, lvs and extraction of the drawn blocks, then their figures in the analog chain at the given corner
extract: build layout check-args
	for cell in $(DRAWN); do signoff run signoff/$$cell.toml --only drc,lvs,pex && signoff extract signoff/$$cell.toml $$cell || exit 1; done
	@echo "extracted $(DRAWN); the analog chain with $(WHOLE) extracted at $(CORNER), $(TEMP) C, $(VDD) V"
	@$(NGRUN) benches/branch.sp $(POINT) --param vtrim=$(VTRIM) $(STAND_INS) \
		--folder build/runs/extract-branch --figures i1_ua,i2_ua,io_ua,vint_v,i1_track_pct,i2_track_pct,margin_min_v
	@$(NGRUN) benches/core.sp $(POINT) $(STAND_INS) --folder build/runs/extract-core --figures core_gain

build/merged/%.spice: build/extracted/%.spice scripts/merge_extracted.py
	python3 scripts/merge_extracted.py $(MERGE_FLAGS_$*) $< $@

merged: $(MERGED:%=build/merged/%.spice)

build/sar_sequencer.vvp: rtl/sar_sequencer.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# the sequencer's held outputs that the drift points of tc load in its place
build/held_sequencer.vvp: benches/held_sequencer.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

check-corner:
	@case " $(PROCESSES) " in *" $(CORNER) "*) ;; *) echo "error: CORNER=$(CORNER) is not one of $(PROCESSES)" >&2; exit 2;; esac

check-args: check-corner
	@python3 -c "import sys; t = float('$(TEMP)'); sys.exit(0 if -40 <= t <= 125 else 1)" 2>/dev/null \
		|| { echo "error: TEMP=$(TEMP) is not a number from -40 to 125" >&2; exit 2; }
	@python3 -c "import sys; s = int('$(SEED)'); sys.exit(0 if s >= 1 else 1)" 2>/dev/null \
		|| { echo "error: SEED=$(SEED) is not a whole number of 1 or more" >&2; exit 2; }
	@python3 -c "import sys; v = int('$(VTRIM)'); sys.exit(0 if 0 <= v <= 15 else 1)" 2>/dev/null \
		|| { echo "error: VTRIM=$(VTRIM) is not a whole number from 0 to 15" >&2; exit 2; }
	@python3 -c "import sys; c = int('$(CODE)'); sys.exit(0 if 0 <= c <= 31 else 1)" 2>/dev/null \
		|| { echo "error: CODE=$(CODE) is not a whole number from 0 to 31" >&2; exit 2; }

sim: build check-args
	@$(NGRUN) benches/startup.sp $(POINT) --param vtrim=$(VTRIM) --figures iout_ua,iout_raw_ua,code
	@$(NGRUN) benches/branch.sp $(POINT) --param vtrim=$(VTRIM) --figures i1_ua,i2_ua,io_ua,vint_v

startup: build check-args
	@python3 -c "import re, sys; m = re.fullmatch(r'([0-9]*\.?[0-9]+(e-?[0-9]+)?)[munp]?', '$(VDD_RAMP)'); sys.exit(0 if m and float(m[1]) > 0 else 1)" \
		|| { echo "error: VDD_RAMP=$(VDD_RAMP) is not a positive time such as 10u" >&2; exit 2; }
	@$(NGRUN) benches/startup.sp $(POINT) --param vtrim=$(VTRIM) --param vramp=$(VDD_RAMP) --figures iout_ua,code,t_done_us,t_ready_us

# the power-down current, Iout and the code before a power-down of 20 us and after the wake-up, and the wake-up
# time, from a start-up with EN low from reset and a whole search once EN rises
wake: build check-args
	@$(NGRUN) benches/wake.sp $(POINT) --param vtrim=$(VTRIM) \
		--figures idd_pd_ua,iout_before_ua,code_before,iout_after_ua,code_after,t_wake_us

# output current noise and supply rejection of the chain after calibration, DAC code held at CODE
noise: build check-args
	@$(NGRUN) benches/noise.sp $(POINT) --param vtrim=$(VTRIM) --param code=$(CODE) \
		--figures iout_ua,noise_density_10hz_pa,noise_density_1khz_pa,noise_density_100khz_pa,noise_int_na,noise_int_ppm

psrr: build check-args
	@$(NGRUN) benches/psrr.sp $(POINT) --param vtrim=$(VTRIM) --param code=$(CODE) \
		--figures iout_ua,psrr_dc_db,psrr_1khz_db,psrr_100khz_db

# drift at VTRIM 8 and after the second-temperature trim, whose VTRIM code the tester's table chooses
tc: build check-args
	@python3 benches/tc.py --table $(TABLE) -- $(POINT)

# the second-temperature trim of one part on the transistors with the extracted core: the code found at 27 C,
# the 27 to 125 C slope, the VTRIM code from the tester's table and after the clamp, and the drift before and
# after. SEED=N is the mismatch sample N; SEED=0, or no SEED, the nominal part. VTRIM is the procedure's choice
TRIM_SEED = $(if $(filter command line environment,$(origin SEED)),$(SEED),0)
trim: check-trim-args build $(EXTRACTED)
	@echo "trim at $(CORNER), sample $(TRIM_SEED), table $(TABLE)"
	@python3 benches/tc.py --table $(TABLE) --folder build/runs/trim-$(CORNER)-$(TRIM_SEED) -- \
		--process $(CORNER) --vdd $(VDD) --vddd $(VDDD_$(CORNER)) --res $(RES_$(CORNER)) --seed $(TRIM_SEED) \
		$(STAND_INS) \
		| grep -E '^(code|slope_ppm|vtrim_table|vtrim_code|clamped|drift_ppm|drift_trimmed_ppm|iout_trimmed_ua) ='

check-trim-args: check-corner
	@python3 -c "import sys; s = int('$(TRIM_SEED)'); sys.exit(0 if s >= 0 else 1)" 2>/dev/null \
		|| { echo "error: SEED=$(TRIM_SEED) is not a whole number of 0 or more" >&2; exit 2; }
	@case "$(origin VTRIM)" in command*|environment*) echo "error: trim chooses VTRIM from the table; give no VTRIM" >&2; exit 2;; esac
	@test -f $(TABLE) || { echo "error: no trim table $(TABLE) (make trim-table writes it; TABLE=FILE names another)" >&2; exit 2; }

mc: build check-args
	@$(NGRUN) benches/startup.sp $(POINT) --param vtrim=$(VTRIM) --seed $(SEED) --figures iout_raw_ua,iout_ua,code

logic: build
	bash tests/logic/run.sh

test: build layout
	bash tests/run.sh

# block fits, transistor start-up with the drawn blocks extracted and the model at the code found, at the given
# corner
model-check: build check-args $(EXTRACTED)
	@python3 benches/model.py --folder build/runs/model-$(CORNER)-$(TEMP) -- $(POINT) \
		$(STAND_INS) | grep -E '^(code|iout_ua|model_code|iout_model_ua|error_pct) ='

# long records on the model at the three sign-off corners, written to doc/records
model-yield: $(EXTRACTED)
	python3 scripts/model_records.py yield

model-codes: $(EXTRACTED)
	python3 scripts/model_records.py codes

# the tester's table of the second-temperature trim from the models at the three corners, then the trim over 1,000
# draws a corner
trim-table: build $(EXTRACTED)
	python3 scripts/model_records.py table

model-trim: build $(EXTRACTED)
	python3 scripts/model_records.py trim

# the branch bench at the crossings that the sign-off corners leave out, at VTRIM 0, 8 and 15, with the core and
# i1_gen extracted: the smallest margin under Vint at each and its device
crossings: $(EXTRACTED)
	python3 scripts/crossings.py --jobs $(JOBS) $(STAND_INS)

# the drift points at every process, -40 and 125 C and VTRIM 0, 8 and 15, over five mismatch samples each, with the
# drawn blocks extracted; a run that stops is listed and makes the target fail
drift-sweep: build $(EXTRACTED)
	python3 scripts/drift_sweep.py --jobs $(JOBS) $(STAND_INS)

flow:
	bash flow/run.sh

# DATASHEET_FLAGS passes options such as --signoff DIR
datasheet: build $(EXTRACTED)
	python3 scripts/datasheet.py $(DATASHEET_FLAGS)

clean:
	rm -rf build
