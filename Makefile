JOBS ?= $(shell nproc)
CORNERS = tt_025C_1v80 tt_025C_1v80_lv1v20
SOLOSEED = ./bin/soloseed
STEP = scripts/step
CHECKS = check_supply check_ranges check_refined check_capacitance check_paths check_mapping

.PHONY: setup lib test check liberty mc

setup:
	scripts/setup

lib: setup
	for corner in $(CORNERS); do $(SOLOSEED) flows/$$corner.tcl -D jobs=$(JOBS) || exit 1; done

# the released library under liberty/ is this build's, copied
liberty: lib
	cp build/lib/tt_025C_1v80/soloseed_lpflow__tt_025C_1v80.lib liberty/

# mismatch lanes, report and sigma library for every written cell of tt_025C_1v80
mc: lib
	$(SOLOSEED) flows/mc.tcl -D jobs=$(JOBS)

test: setup
	$(STEP) tests tclsh tests/all.tcl

# the libraries from an empty cache, the project's own checks on each, the mismatch run and its proofs,
# then the sign-off; each step prints its time
check: test
	$(SOLOSEED) flows/check_pending.tcl
	rm -rf build/cache build/run build/char build/lib build/signoff build/supply build/refined \
		build/capacitance build/paths build/mapping build/ranges build/sweep build/mc
	$(STEP) libraries sh -c 'for corner in $(CORNERS); do $(SOLOSEED) flows/$$corner.tcl -D jobs=$(JOBS) || exit 1; done'
	$(STEP) checks sh -c 'for corner in $(CORNERS); do for check in $(CHECKS); do \
		$(SOLOSEED) flows/$$check.tcl -D corner=$$corner -D jobs=$(JOBS) || exit 1; done; done'
	$(STEP) constraints $(SOLOSEED) flows/check_constraints.tcl -D corner=tt_025C_1v80 -D jobs=$(JOBS)
	$(STEP) lanes $(SOLOSEED) flows/mc.tcl -D jobs=$(JOBS) -D samples=100 \
		-D mc_cells=sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1
	$(STEP) reference $(SOLOSEED) flows/reference.tcl -D jobs=$(JOBS)
	$(STEP) proofs $(SOLOSEED) flows/proof.tcl -D jobs=$(JOBS)
	$(STEP) signoff signoff run signoff/soloseed.toml
	$(STEP) signoff_dualrail signoff run signoff/dualrail.toml
	$(SOLOSEED) flows/check_offset.tcl
