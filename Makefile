SIGNOFF ?= signoff
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff sim clean crossings mismatch datasheet warmup warmup_runs

# The CPU table and the pending list are printed whatever the verdicts; a FAIL or ERROR
# verdict, a test that fails and is not a listed miss, or a run without its CPU time fails the
# target. The unit tests run beside sign-off, and their log is printed when they end.
test:
	@mkdir -p build; status=0; \
	$(MAKE) --no-print-directory unit >build/unit.log 2>&1 & unit=$$!; \
	$(MAKE) --no-print-directory signoff || status=1; \
	wait $$unit || status=1; \
	cat build/unit.log; \
	echo "CPU time of each simulation:"; \
	$(MAKE) --no-print-directory cputime || status=1; \
	echo "open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

unit:
	tclsh tests/all.tcl

# The configurations run side by side, each into its own log, which is printed as it ends; any
# FAIL or ERROR fails the target at the end.
signoff: layout
	@status=0; runs=""; \
	for configuration in $(CONFIGURATIONS); do \
		log=build/$$(basename $$configuration .toml).signoff.log; \
		$(SIGNOFF) run $$configuration >$$log 2>&1 & runs="$$runs $$!:$$log"; \
	done; \
	for run in $$runs; do \
		wait $${run%%:*} || status=1; \
		cat $${run#*:}; \
	done; \
	exit $$status

# The function bench and the spectrum record at tt, side by side. signoff sim exits 1 when a row
# is missed; each missed row is named with whether signoff/pending lists it, and only a miss that
# it doesn't list, or a run that names no missed row yet failed, fails the target.
sim: layout
	@mkdir -p build
	@rm -rf build/signoff/sim; \
	$(SIGNOFF) sim signoff/sampler.toml function --corner tt --out build/signoff/sim/function >build/sim_function.log 2>&1 & function=$$!; \
	$(SIGNOFF) sim sweeps/records.toml spectrum --corner tt --out build/signoff/sim/spectrum >build/sim_spectrum.log 2>&1 & spectrum=$$!; \
	status=0; wait $$function || status=1; wait $$spectrum || status=1; \
	grep -h "_mv = \|_dbc = " build/signoff/sim/function/spec/function/tt/post.log build/signoff/sim/spectrum/spec/spectrum/tt/post.log; \
	missed=$$(sed -n 's/^row \([^,]*\), missed.*/\1/p' build/sim_function.log build/sim_spectrum.log | sort -u); \
	unlisted=0; \
	for row in $$missed; do \
		if grep -q "^sampler:spec:$$row " signoff/pending; then \
			echo "missed at tt, listed in signoff/pending: $$row"; \
		else \
			echo "missed at tt, not listed in signoff/pending: $$row"; unlisted=1; \
		fi; \
	done; \
	if [ $$unlisted -ne 0 ]; then exit 1; fi; \
	if [ $$status -ne 0 ] && [ -z "$$missed" ]; then \
		echo "sim: a run failed without a missed row (see build/sim_function.log and build/sim_spectrum.log)"; \
		grep -h "rror" build/sim_function.log build/sim_spectrum.log; \
		exit 1; \
	fi

clean:
	rm -rf build

# the drawn switch pair: build/gds/switch_pair.gds, which sign-off reads, and its picture
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3

.PHONY: layout picture

layout:
	@mkdir -p build/gds
	@rm -f build/gds/switch_pair.gds
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/switch_pair.tcl </dev/null >build/gds/switch_pair.log 2>&1
	@test -s build/gds/switch_pair.gds || { tail -n 20 build/gds/switch_pair.log; echo "layout: no GDS written; see build/gds/switch_pair.log"; exit 1; }
	@grep "^wrote " build/gds/switch_pair.log

picture: layout
	$(PYTHON_EXE) layout/picture.py build/gds/switch_pair.gds doc/switch_pair_layout.png

# runs too long for CI, recorded in doc/ with the commit that made them
CROSSING_BENCHES := clock_gaps input_switch switch_stress network_switches model function

# signoff sim exits 1 when a row is missed; the record keeps the misses, and a run that left
# no table fails the record step.
crossings: layout
	@for corner in ss_cold_high_supply ff_hot_low_supply ff_hot_high_supply ss_hot_low_passives ff_cold_high_passives; do \
		$(SIGNOFF) sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $$corner -j 4 --out build/crossings/$$corner; \
	done; \
	tclsh tcl/record.tcl crossings $$(git describe --always --dirty) \
		build/crossings/ss_cold_high_supply/spec "ss at 0 C and 1.98 V" \
		build/crossings/ff_hot_low_supply/spec "ff at 85 C and 1.62 V" \
		build/crossings/ff_hot_high_supply/spec "ff at 85 C and 1.98 V" \
		build/crossings/ss_hot_low_passives/spec "ss at 85 C and 1.62 V with low resistors and capacitors" \
		build/crossings/ff_cold_high_passives/spec "ff at 0 C and 1.98 V with high resistors and capacitors" \
		> doc/crossings.rst.new && mv doc/crossings.rst.new doc/crossings.rst

mismatch: layout
	@$(SIGNOFF) sim sweeps/mismatch.toml spectrum function --corner tt -j 6 --out build/mismatch; \
	tclsh tcl/record.tcl mismatch $$(git describe --always --dirty) build/mismatch/spec \
		> doc/mismatch.rst.new && mv doc/mismatch.rst.new doc/mismatch.rst

# The spectrum record at each corner with its warm-up of 16 periods and with 32, three runs at a
# time. signoff appends --at parameters after the deck, and ngspice keeps the last .param of a
# name, so the deck itself is unchanged. signoff sim exits 1 where a row of the bench is missed
# (the common-mode rows); the record needs each run's sfdr and fails where one is missing.
WARMUP_CORNERS := tt ss_cold ss_hot ff_cold
WARMUP_SHORT := $(foreach corner,$(WARMUP_CORNERS),build/warmup/$(corner)/16)
WARMUP_LONG := $(foreach corner,$(WARMUP_CORNERS),build/warmup/$(corner)/32)

warmup: layout
	@rm -rf build/warmup
	@$(MAKE) --no-print-directory -j3 warmup_runs
	tclsh tcl/record.tcl warmup $$(git describe --always --dirty) \
		$(foreach corner,$(WARMUP_CORNERS),$(corner) build/warmup/$(corner)/16/spec build/warmup/$(corner)/32/spec) \
		> doc/warmup.rst.new && mv doc/warmup.rst.new doc/warmup.rst

warmup_runs: $(WARMUP_SHORT) $(WARMUP_LONG)

$(WARMUP_SHORT): build/warmup/%/16:
	@mkdir -p $(@D)
	@$(SIGNOFF) sim sweeps/records.toml spectrum --corner $* --out $@ >$@.log 2>&1 \
		|| echo "warmup: signoff sim exited $$? at $*, 16 periods (see $@.log)"

$(WARMUP_LONG): build/warmup/%/32:
	@mkdir -p $(@D)
	@$(SIGNOFF) sim sweeps/records.toml spectrum --corner $* --at warmup=32 --out $@ >$@.log 2>&1 \
		|| echo "warmup: signoff sim exited $$? at $*, 32 periods (see $@.log)"

# The datasheet's plots and its table of rows come from the last whole run of the sampler's
# configuration (make signoff or .ci/run), named by the commit checked out unless RUN_COMMIT
# names the commit of a run made elsewhere.
RUN := build/signoff/sampler/spec
RUN_COMMIT := $(shell git describe --always --dirty)
datasheet:
	@test -f $(RUN)/values.csv || { echo "datasheet: no run in $(RUN); run make signoff first"; exit 1; }
	tclsh doc/plots.tcl $(RUN) build/plots "the run at commit $(RUN_COMMIT)"
	gnuplot -e "data='build/plots'; out='doc'" doc/plots.gp
	tclsh tcl/record.tcl datasheet $(RUN_COMMIT) $(RUN) "tt ss_cold ss_hot ff_cold" \
		signoff/sampler.limits.toml signoff/sampler.toml > doc/datasheet_rows.rst.new
	mv doc/datasheet_rows.rst.new doc/datasheet_rows.rst

# CPU time of each simulation
.PHONY: cputime
cputime:
	tclsh tcl/cputime.tcl build/signoff
