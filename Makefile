CONFIG := signoff/digitizer.toml

.PHONY: run test pytest signoff cases crossings plots

# whole channel, closed loop at -15 dBm, typical corner
run:
	signoff sim $(CONFIG) channel --corner tt

test: pytest signoff

pytest:
	python3 -m pytest -q tests

# prints the pending list first so that it stands in the log whatever the verdict
signoff:
	@echo "== signoff/pending"
	@cat signoff/pending
	signoff run $(CONFIG)
	signoff run signoff/crossings.toml

# test inputs under tests/cases, written by the project's generator
cases:
	python3 tools/make_cases.py tests/cases

# shortest benches at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold_reslow ff_hot_lowvdd
crossings:
	for corner in $(CROSSINGS); do \
	  for bench in vga integrator converter comparator_offset comparator_speed; do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 || exit 1; \
	  done; \
	done
