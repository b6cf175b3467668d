# batstore build, tests and sign-off

SHELL := /bin/bash
export TMPDIR := /tmp

CONFIG := signoff/batstore.toml
JOBS ?= 3

.PHONY: all ctrl stimulus build test bench signoff blocks clean

all: build

# control logic to kit cells, then to SPICE
build/ctrl/batstore_ctrl.v: rtl/batstore_ctrl.sv scripts/synth_ctrl.tcl
	yosys -q -c scripts/synth_ctrl.tcl

cells/batstore_ctrl.sp: build/ctrl/batstore_ctrl.v scripts/ctrl_spice.tcl
	tclsh scripts/ctrl_spice.tcl build/ctrl/batstore_ctrl.v cells/batstore_ctrl.sp

ctrl: cells/batstore_ctrl.sp

# bench stimulus from the patterns
benches/macro_stim.sp: benches/macro_stim.tcl benches/macro_pattern.tcl benches/stimulus.tcl
	tclsh benches/macro_stim.tcl benches/macro_stim.sp

benches/seu_stim.sp: benches/seu_stim.tcl benches/seu_pattern.tcl benches/stimulus.tcl
	tclsh benches/seu_stim.tcl benches/seu_stim.sp

stimulus: benches/macro_stim.sp benches/seu_stim.sp

# everything generated, rebuilt from source; the committed copies must not change
build:
	rm -f build/ctrl/batstore_ctrl.v
	$(MAKE) --no-print-directory -B ctrl stimulus
	git diff --exit-code -- cells/batstore_ctrl.sp benches/macro_stim.sp benches/seu_stim.sp

test: build
	tclsh tests/run.tcl

# the main bench, macro_fast at tt
bench:
	signoff sim $(CONFIG) macro_fast --corner tt

# every row at every corner; about 6.4 GB a macro run, so at most JOBS runs at once
signoff:
	signoff run -j $(JOBS) $(CONFIG)

# block benches, outside CI
blocks:
	mkdir -p build/blocks
	for deck in benches/blocks/*.sp; do \
	  ngspice -b $$deck > build/blocks/$$(basename $$deck .sp).log 2>&1 || exit 1; \
	done

clean:
	rm -rf build

# March over all 16 words on the whole macro, outside CI: tt 1.8 V and ss -40 C 1.62 V in
# fast mode, ss -40 C 1.4 V in low-voltage mode. Each run takes about 7 GB, so they go one
# at a time and only with 10 GB free.
.PHONY: march march_crossings

benches/march_stim.sp: benches/march_stim.tcl benches/march_pattern.tcl benches/stimulus.tcl
	tclsh benches/march_stim.tcl benches/march_stim.sp

MARCH_SIM = free -g | awk '/^Mem:/ { if ($$7 < 10) { print "march: less than 10 GB free"; exit 1 } }' \
	&& signoff sim benches/march_signoff.toml

march: benches/march_stim.sp
	$(MARCH_SIM) march_fast --corner tt --out build/march/fast_tt
	$(MARCH_SIM) march_fast --corner ss --out build/march/fast_ss
	$(MARCH_SIM) march_lv --corner ss --at vdd=1.4 --out build/march/lv_ss

# block benches at the crossings of the specification's ranges, outside CI
march_crossings:
	tclsh benches/march_crossings.tcl build/march/crossings

# Single-cell strikes at ss, -40 C, 1.4 V and 1.62 V, outside CI: the critical charge of every
# storage node by bisection, and 0.7 pC at five times after a write. Three runs at once.
.PHONY: critical_charge strike_time_sweep

critical_charge:
	rm -rf build/qcrit/lv build/qcrit/fast
	tclsh scripts/qcrit.tcl qcrit build/qcrit

strike_time_sweep:
	rm -rf build/sweep/lv build/sweep/fast
	tclsh scripts/qcrit.tcl sweep build/sweep

# Mismatch runs outside CI on the column slice (about 1.4 GB and 40 s a sample): the fast-mode
# write ratio at ss and sf, -40 C, 1.62 V on 40 samples, and mismatch_lv on 200 samples.
.PHONY: write_fast_mismatch mismatch_200

write_fast_mismatch:
	signoff sim benches/mismatch_fast_signoff.toml mismatch_fast -j 3 --out build/write_fast_mismatch

mismatch_200:
	signoff sim benches/mismatch_200_signoff.toml mismatch_lv --corner ss --samples 200 -j 3 --out build/mismatch_200
