CONFIG := signoff/digitizer.toml

.PHONY: quick run test pytest signoff cases crossings plots cold-power-on power-blocks bypass channel-30us loop-check \
	loop-long narrowband layout flow array-loop array-correlation

PYTHON_EXE ?= python3

# the short benches at tt on nominal devices, a first check in a few minutes
QUICK := logic_bench logic_reset vga integrator converter comparator_offset comparator_speed quantizer loop_model
quick: layout
	for bench in $(QUICK); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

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
	signoff run signoff/array.toml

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

# the agc monitor through the stock openroad flow into build/flow, outside signoff
flow:
	SIGNOFF_DIR= bash flow/run.sh

# test inputs under tests/cases, written by the project's generator
cases:
	python3 tools/make_cases.py tests/cases

# shortest benches at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold_reslow ff_hot_lowvdd
crossings: layout
	for corner in $(CROSSINGS); do \
	  for bench in vga integrator converter comparator_offset comparator_speed loop_model; do \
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
	sed -e 's/^\.options bypass=1$$/.options bypass=0/' benches/channel.sp > build/bypass/channel.sp
	grep -qx '\.options bypass=0' build/bypass/channel.sp
	signoff sim signoff/bypass.toml channel_no_bypass --corner tt

# the channel bench at tt for 30 us without device bypass, saving the integrator's inputs, outside ci.
# grep stops the run if a substitution missed
channel-30us: layout
	mkdir -p build/bypass
	sed -e 's/^\.options bypass=1$$/.options bypass=0/' -e 's/^tran 1n 15u$$/tran 1n 30u/' \
	    -e 's/from=5u to=15u/from=15u to=30u/' -e 's/at=15u$$/at=30u/' \
	    -e 's/^save v(mag) v(xdut.xslice.ph1e) v(vreg)/save v(xdut.xslice.vcp) v(xdut.xslice.vcn) v(mag) v(xdut.xslice.ph1e) v(vreg)/' \
	    -e 's/^wrdata channel.txt v(xdut.xslice.ph1e) v(mag) v(vreg)$$/wrdata channel.txt v(xdut.xslice.ph1e) v(mag) v(vreg) v(xdut.xslice.vcp) v(xdut.xslice.vcn)/' \
	    benches/channel.sp > build/bypass/channel_30us.sp
	for line in '^\.options bypass=0$$' '^tran 1n 30u$$' 'avg i(vdd) from=15u to=30u$$' 'at=30u$$' \
	    '^save v(xdut.xslice.vcp)' 'v(xdut.xslice.vcn)$$'; do grep -q -e "$$line" build/bypass/channel_30us.sp || exit 1; done
	signoff sim signoff/bypass.toml channel_30us --corner tt

# the array's closed loop for 15 us, outside ci: at tt, or ARRAY_CORNERS=ss_cold,ff_hot for the others in parallel
ARRAY_CORNERS ?= tt
array-loop: layout
	signoff sim signoff/array_loop.toml array_ladder_bias --corner tt,ss_cold,ff_hot
	signoff sim signoff/array_loop.toml array_loop --corner $(ARRAY_CORNERS) -j 3

# spurious MAG correlation between two array channels, on the model, from the span crosstalk of the last whole
# sign-off run of the array, outside ci
array-correlation:
	python3 -m model.crosstalk --runs build/signoff/array/spec

# the loop model against the closed-loop transistor runs of the last whole sign-off run, outside ci
loop-check:
	python3 -m model.check --runs build/signoff/digitizer/spec

# the loop model on long records from the block simulations of the last whole sign-off run, outside ci:
# input steps from -20 to -10 dBm and back, and a cold start from the low rail
loop-long:
	python3 -m model.long --runs build/signoff/digitizer/spec

# window scatter and lock on narrowband IFs, the loop model at tt outside ci, from the block simulations of
# `signoff sim signoff/digitizer.toml loop_model --corner tt` (or LOOP_MODEL=build/signoff/digitizer/spec after a
# whole sign-off run)
LOOP_MODEL ?= build/signoff/digitizer.sim.loop_model/spec
narrowband:
	python3 -m model.narrowband --runs $(LOOP_MODEL)

# the channel's supply power by block at tt, outside ci. make writes copies of the slice and channel cells with a
# zero-volt source in each block's supply, and grep stops the run if a substitution missed
BLOCKS := bias vga clk core int
power-blocks: layout
	mkdir -p build/power
	sed -e 's/^\.subckt slice /.subckt slice_blocks /' -e 's/^\.ends slice$$/.ends slice_blocks/' \
	    $(foreach block,$(BLOCKS),-e 's/^x$(block) VDD /x$(block) vdd_$(block) /') \
	    $(foreach block,$(BLOCKS),-e '/^\.subckt/a v$(block) VDD vdd_$(block) 0') \
	    cells/slice.spice > build/power/channel_blocks.spice
	sed -e 's/^\.subckt channel /.subckt channel_blocks /' -e 's/^\.ends channel$$/.ends channel_blocks/' \
	    -e 's/ slice$$/ slice_blocks/' -e 's/^xladder VDD /xladder vdd_ladder /' \
	    -e '/^\.subckt/a vladder VDD vdd_ladder 0' cells/channel.spice >> build/power/channel_blocks.spice
	for block in $(BLOCKS) ladder; do grep -q "^x$$block vdd_$$block " build/power/channel_blocks.spice || exit 1; done
	grep -q ' slice_blocks$$' build/power/channel_blocks.spice
	! grep -v '^xslice ' build/power/channel_blocks.spice | grep -q '^x[a-z]* VDD '
	signoff sim signoff/power.toml power_blocks --corner tt

# datasheet plots from the last whole sign-off run, make loop-check, make array-loop and make layout; RUN and
# ARRAY_RUN name the runs
RUN ?= the last whole sign-off run
ARRAY_RUN ?= $(RUN)
plots:
	python3 doc/plots.py --run "$(RUN)" --array-run "$(ARRAY_RUN)"
