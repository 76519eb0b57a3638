CONFIG := signoff/digitizer.toml

.PHONY: run test pytest signoff cases crossings plots cold-power-on bypass layout

PYTHON_EXE ?= python3

# whole channel, closed loop at -15 dBm, typical corner
run: layout
	signoff sim $(CONFIG) channel --corner tt

test: pytest signoff

pytest:
	python3 -m pytest -q tests

# prints the pending list first so that it stands in the log whatever the verdict
signoff: layout
	@echo "== signoff/pending"
	@cat signoff/pending
	signoff run $(CONFIG)
	signoff run signoff/crossings.toml
	signoff run signoff/core.toml

# drawn core under build/gds, read by the layout keys of signoff/core.toml and signoff/cells.toml; the core's
# netlist for lvs is written without the estimates of its own wiring, which the layout holds. The comparator's
# Magic extraction is reduced for the channel's runs (tools/reduce_netlist.py), and signoff/cells.toml
# simulates that netlist after checking it against the schematic and Magic's capacitance
layout:
	$(PYTHON_EXE) layout/core.py build/gds
	mkdir -p build/lvs
	sed -e '/^c[a-z0-9]* [a-z0-9]* VSS [0-9.]*f$$/d' cells/core.spice > build/lvs/core.spice
	signoff extract signoff/magic.toml comparator
	python3 tools/reduce_netlist.py build/extracted/comparator.spice build/reduced/comparator.spice

# test inputs under tests/cases, written by the project's generator
cases:
	python3 tools/make_cases.py tests/cases

# shortest benches at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold_reslow ff_hot_lowvdd
crossings: layout
	for corner in $(CROSSINGS); do \
	  for bench in vga integrator converter comparator_offset comparator_speed; do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 || exit 1; \
	  done; \
	done

# cold power-on at tt, outside ci: input network, bias and vga over 8 ms from 0 V, the whole channel
# over the first 20 us, then the whole channel from the state in which vcmi reaches vcmi_start
cold-power-on: layout
	signoff sim signoff/cold_power_on.toml cold_inputs --corner tt
	signoff sim signoff/cold_power_on.toml cold_ramp --corner tt
	signoff sim signoff/cold_power_on.toml cold_power_on --corner tt

# the channel bench at tt as it stands, with device bypass, and again with bypass off, outside ci.
# grep stops the second run if the copy still carries the bench's own option
bypass: layout
	signoff sim $(CONFIG) channel --corner tt
	mkdir -p build/bypass
	sed 's/^\.options bypass=1$$/.options bypass=0/' benches/channel.sp > build/bypass/channel.sp
	grep -qx '\.options bypass=0' build/bypass/channel.sp
	signoff sim signoff/bypass.toml channel_no_bypass --corner tt
