# suiva-sar

PYTHON ?= python3
CONFIG := signoff/suiva_sar.toml
CORNER ?= tt

.PHONY: all rtl logic-tb cdac trim-table convert test check signoff crossings clean

all: rtl

# logic image for d_cosim
rtl: build/rtl/sar_logic.vvp

build/rtl/sar_logic.vvp: rtl/sar_logic.sv rtl/trim_table.svh
	mkdir -p build/rtl
	iverilog -g2012 -I rtl -o $@ rtl/sar_logic.sv

# trim decode table, from the Python table
rtl/trim_table.svh: suiva_sar/trim.py tools/gen_trim_table.py
	$(PYTHON) tools/gen_trim_table.py

# Icarus testbenches of the logic
logic-tb:
	$(PYTHON) rtl/tb/run.py --workdir build/rtl/tb

# generated netlists and tables
cdac:
	$(PYTHON) tools/gen_cdac.py

trim-table: rtl/trim_table.svh

# transistor converter on the eight DC inputs
convert: rtl
	signoff sim $(CONFIG) dc_codes --corner $(CORNER)
	@grep -A8 'input mV' build/signoff/suiva_sar.sim.dc_codes/spec/dc_codes/$(CORNER)/command.log

# unit tests and the whole sign-off, side by side; each prints when it ends
test: rtl
	$(PYTHON) -m pytest -q tests

check: rtl
	$(MAKE) -j2 --output-sync=target test signoff

signoff: rtl
	signoff run $(CONFIG)

# block benches at the crossings of the specification's ranges
crossings: rtl
	signoff sim $(CONFIG) sampling --corner ss_cold --at vdd=1.32
	signoff sim $(CONFIG) sampling --corner ff_hot --at vdd=1.08
	signoff sim $(CONFIG) noise --corner ss_cold --at vdd=1.32
	signoff sim $(CONFIG) noise --corner ff_hot --at vdd=1.08
	signoff sim $(CONFIG) energy --corner ss_cold --at vdd=1.32
	signoff sim $(CONFIG) energy --corner ff_hot --at vdd=1.08

clean:
	rm -rf build
