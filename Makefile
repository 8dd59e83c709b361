SIGNOFF ?= signoff
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff sim clean

# The pending list is printed whatever the verdicts; a FAIL or ERROR verdict, or a test
# that fails and is not a listed miss, fails the target.
test:
	@status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	echo "open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

unit:
	tclsh tests/all.tcl

# Every configuration is run, and any FAIL or ERROR fails the target at the end.
signoff:
	@status=0; \
	for configuration in $(CONFIGURATIONS); do \
		$(SIGNOFF) run $$configuration || status=1; \
	done; \
	exit $$status

# signoff sim exits 1 when any row of these benches is missed; the figures are printed all the same.
sim:
	-$(SIGNOFF) sim signoff/sampler.toml function spectrum --corner tt --out build/signoff/sim
	@grep -h "_mv = \|_dbc = " build/signoff/sim/spec/function/tt/post.log build/signoff/sim/spec/spectrum/tt/post.log

clean:
	rm -rf build
