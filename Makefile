# suiva-sar

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/suiva_sar.toml
# passives against transistors, for the crossings only
CROSSINGS := benches/crossings.toml
CORNER ?= tt

.PHONY: all rtl logic-tb cdac trim-table convert test check signoff crossings power-scan drift drift-ends flow linearity \
	mismatch-plot clean layout layout-rules layout-png extracted

all: rtl

# logic image for d_cosim
rtl: build/rtl/sar_logic.vvp

build/rtl/sar_logic.vvp: rtl/sar_logic.sv rtl/trim_table.svh
	mkdir -p build/rtl
	@# Icarus ignores the timing of the kit's cell models but reports each edge-sensitive ifnone path in them
	iverilog -g2012 -I rtl -o $@ -l $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v \
	  rtl/sar_logic.sv 2> build/rtl/iverilog.log; status=$$?; \
	  grep -v "sorry: ifnone with an edge-sensitive path" build/rtl/iverilog.log >&2; exit $$status

# trim decode table, from the Python table
rtl/trim_table.svh: suiva_sar/trim.py tools/gen_trim_table.py
	$(PYTHON) tools/gen_trim_table.py

# Icarus testbenches of the logic
logic-tb:
	$(PYTHON) rtl/tb/run.py --workdir build/rtl/tb

# logic through the stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) flow/run.py

# generated netlists and tables
cdac:
	$(PYTHON) tools/gen_cdac.py

trim-table: rtl/trim_table.svh

# residual after the trim search over forced offsets of -30 to +30 mV, nominal comparator, outside CI
# signoff exits 1 because the sweep prints none of the trim rows' figures, so the target checks
# instead that both corners printed their worst residual.
trim-sweep: rtl extracted
	-TRIM_SWEEP=1 signoff sim $(CONFIG) trim --corner ss_cold,ff_hot --samples 0 -j 2 --out build/trim-sweep
	@grep -h "^trim bench\|^sweep" build/trim-sweep/spec/trim/*/command.log
	@test "$$(grep -l '^sweep_residual_mv = ' build/trim-sweep/spec/trim/*/command.log | wc -l)" -eq 2

# comparator core layout from the kit's PCells, its own rule checks and its picture
layout: build/gds/comparator.gds

# Each build gets its own temporary folder, because the kit's PCell loader writes, imports and
# deletes its module copies there, and two builds side by side in one folder break each other.
build/gds/comparator.gds: layout/comparator.py
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT_PYTHON) layout/comparator.py $@; status=$$?; rm -rf "$$tmp"; exit $$status

# extracted core, parallel fingers merged into multi-finger devices
# Magic gives every trim finger its own device, which made the benches ten to twenty times slower.
extracted: build/extracted/comparator_merged.spice

build/extracted/comparator_merged.spice: build/gds/comparator.gds layout/merge_fingers.py spice/comparator.sp
	signoff extract signoff/comparator.toml comparator
	$(PYTHON) layout/merge_fingers.py build/extracted/comparator.spice $@ --schematic spice/comparator.sp

layout-rules: layout
	$(KLAYOUT_PYTHON) layout/rules.py build/gds/comparator.gds

layout-png: doc/comparator_layout.png

doc/comparator_layout.png: build/gds/comparator.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/comparator.gds $@

# transistor converter on the eight DC inputs
convert: rtl extracted
	signoff sim $(CONFIG) dc_codes --corner $(CORNER)
	@grep -A8 'input mV' build/signoff/suiva_sar.sim.dc_codes/spec/dc_codes/$(CORNER)/command.log

# unit tests and the whole sign-off, side by side; each prints when it ends
test: rtl
	$(PYTHON) -m pytest -q tests

check: rtl layout extracted
	$(MAKE) -j2 --output-sync=target test signoff layout-rules

signoff: rtl layout extracted
	signoff run $(CONFIG)
	signoff run signoff/comparator.toml

# block benches at the crossings of the specification's ranges
# Every run goes on after a missed row, so that all are recorded; the target fails if any run did.
CROSSING_RUNS := sampling:ss_cold:1.32 sampling:ff_hot:1.08 noise:ss_cold:1.32 noise:ff_hot:1.08 \
	energy:ss_cold:1.32 energy:ff_hot:1.08 trip:ss_cold:1.32 trip:ff_hot:1.08

crossings: rtl extracted
	@status=0; \
	for run in $(CROSSING_RUNS); do \
		set -- $$(echo $$run | tr : ' '); \
		echo "signoff sim $(CONFIG) $$1 --corner $$2 --at vdd=$$3"; \
		signoff sim $(CONFIG) $$1 --corner $$2 --at vdd=$$3 --out build/crossings/$$1_$$2_$$3 || status=1; \
	done; \
	for bench in sampling noise energy; do \
		echo "signoff sim $(CROSSINGS) $$bench --corner ss_cold_mim_bcs,ff_hot_mim_wcs"; \
		signoff sim $(CROSSINGS) $$bench --corner ss_cold_mim_bcs,ff_hot_mim_wcs --out build/crossings/$${bench}_mim \
			|| status=1; \
	done; \
	exit $$status

# power over the input range at tt, outside CI
power-scan: rtl extracted
	signoff sim $(CONFIG) power --corner tt -j 2 --out build/power-scan \
	  --at vid=-0.8994,-0.675,-0.4502,-0.251,-0.1006,0.0005,0.1006,0.251,0.4502,0.675,0.8994

# model linearity and spectrum at every corner, and their plots, outside CI
linearity: rtl extracted
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/linearity/runs
	$(PYTHON) tools/datasheet.py linearity build/linearity/runs
	$(PYTHON) tools/datasheet.py plots

# comparator offset and noise over mismatch, from a sign-off run folder
SHEET_RUNS ?= build/signoff/suiva_sar
SHEET_RUN_NAME ?=
mismatch-plot:
	$(PYTHON) tools/datasheet.py mismatch $(SHEET_RUNS) $(if $(SHEET_RUN_NAME),--run-name "$(SHEET_RUN_NAME)")

# trimmed offset at 0 C and 70 C with each sample's code found at 27 C, tt, outside CI
drift: rtl extracted
	$(PYTHON) tools/drift.py --samples 20 -j 4 --out build/drift

# the same for a nominal part with +-30 mV forced onto the input, near each end of the trim range
drift-ends: rtl extracted
	$(PYTHON) tools/drift.py --ends -j 2 --out build/drift

clean:
	rm -rf build
