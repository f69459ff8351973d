JOBS ?= $(shell nproc)
CORNERS = tt_025C_1v80 tt_025C_1v80_lv1v20
SOLOSEED = ./bin/soloseed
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
	tclsh tests/all.tcl

# the libraries from an empty cache, the project's own checks on each, then the sign-off
check: test
	$(SOLOSEED) flows/check_pending.tcl
	rm -rf build/cache build/run build/char build/lib build/signoff build/supply build/refined \
		build/capacitance build/paths build/mapping build/ranges build/sweep build/mc
	for corner in $(CORNERS); do $(SOLOSEED) flows/$$corner.tcl -D jobs=$(JOBS) || exit 1; done
	for corner in $(CORNERS); do \
		for check in $(CHECKS); do \
			$(SOLOSEED) flows/$$check.tcl -D corner=$$corner -D jobs=$(JOBS) || exit 1; \
		done; \
	done
	$(SOLOSEED) flows/check_constraints.tcl -D corner=tt_025C_1v80 -D jobs=$(JOBS)
	$(SOLOSEED) flows/mc.tcl -D jobs=$(JOBS) -D samples=100 \
		-D mc_cells=sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1
	signoff run signoff/soloseed.toml
	signoff run signoff/dualrail.toml
	$(SOLOSEED) flows/check_offset.tcl
