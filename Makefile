JOBS ?= $(shell nproc)
# every library is built whole by make release and committed under liberty/, with a fixed sample that CI
# builds again; the dual-rail and hot corners read the netlists that the extracted corner's flow writes
PLAIN = tt_025C_1v80 tt_025C_1v80_lv1v20 tt_025C_1v60_hv1v95
DUALRAIL = ss_100C_1v60_lv1v20 ff_n40C_1v95_lv1v20
HOT = ss_150C_1v60
RELEASE = $(PLAIN) tt_025C_1v80_extracted $(DUALRAIL) $(HOT)
# the sign-off configuration of each release library, in the order of RELEASE, and of each sample
CONFIGURATIONS = soloseed dualrail highlow extracted dualrail_corners hot
SAMPLE_CONFIGURATIONS = soloseed_sample dualrail_sample highlow_sample extracted_sample dualrail_corners_sample hot_sample
SOLOSEED = ./bin/soloseed
STEP = scripts/step
# the checks that share the cores among their sessions, and those that run one tool and take no job count
CHECKS = check_supply check_ranges check_refined check_capacitance check_paths check_power
SERIAL_CHECKS = check_mapping check_temperature

.PHONY: setup lib test check release mc

setup:
	scripts/setup

# one library whole, the main one unless CORNER names another
CORNER ?= tt_025C_1v80
lib: setup
	$(SOLOSEED) flows/$(CORNER).tcl -D jobs=$(JOBS)

# every release library whole with its checks recorded in build/release, the sign-off of each configuration
# on the libraries just built, and only then liberty/ and liberty/sample/ rewritten and the kit-corner study
release: setup
	mkdir -p build/release/liberty liberty/sample
	for corner in $(RELEASE); do \
		log=build/release/$$corner.checks.log; rm -f $$log; \
		$(STEP) $$corner $(SOLOSEED) flows/$$corner.tcl -D jobs=$(JOBS) || exit 1; \
		$(MAKE) -s --no-print-directory checked-$$corner >> $$log 2>&1 || { cat $$log; exit 1; }; \
		case $$corner in tt_025C_1v80|tt_025C_1v80_extracted|ss_150C_1v60) \
			$(SOLOSEED) flows/check_constraints.tcl -D corner=$$corner -D jobs=$(JOBS) >> $$log 2>&1 || { cat $$log; exit 1; };; \
		esac; \
		cat $$log; \
		cp build/lib/$$corner/soloseed_lpflow__$$corner.lib build/release/liberty/ || exit 1; \
	done
	for configuration in $(CONFIGURATIONS); do \
		$(STEP) signoff_$$configuration signoff run signoff/$$configuration.toml -D folder=build/release/liberty || exit 1; \
	done
	$(SOLOSEED) flows/check_offset.tcl -D configurations='$(CONFIGURATIONS)'
	$(SOLOSEED) flows/kit_medians.tcl > build/release/kit_medians.tsv && cat build/release/kit_medians.tsv
	for corner in $(RELEASE); do \
		cp build/lib/$$corner/soloseed_lpflow__$$corner.lib liberty/ && \
		cp build/lib/$$corner/soloseed_lpflow__$${corner}_sample.lib liberty/sample/ || exit 1; \
	done
	$(SOLOSEED) flows/kit_corners.tcl -D jobs=$(JOBS) > build/release/kit_corners.log 2>&1 || { cat build/release/kit_corners.log; exit 1; }
	cat build/release/kit_corners.log
	$(SOLOSEED) flows/check_mapping.tcl -D corner=tt_025C_1v80 > build/release/power_report.log 2>&1 && \
		$(SOLOSEED) flows/power_report.tcl -D corner=tt_025C_1v80 >> build/release/power_report.log 2>&1 || { cat build/release/power_report.log; exit 1; }
	cat build/release/power_report.log

# mismatch lanes, report and sigma library for every cell of the whole tt_025C_1v80 library
mc: setup
	$(SOLOSEED) flows/tt_025C_1v80.tcl -D jobs=$(JOBS)
	$(SOLOSEED) flows/mc.tcl -D jobs=$(JOBS)

test: setup
	$(STEP) tests tclsh tests/all.tcl

# the release samples from an empty cache, the project's own checks on each, the mismatch run and its proofs
# on the tt_025C_1v80 sample, then the sign-off of each sample; each step prints its time. Samples and checks
# run one corner a target under make -j, so that small corners share the cores.
check: test
	$(SOLOSEED) flows/check_pending.tcl
	rm -rf build/cache build/run build/char build/lib build/signoff build/supply build/refined \
		build/capacitance build/paths build/mapping build/ranges build/sweep build/mc build/extracted build/power
	$(STEP) samples sh -c '$(MAKE) -s --no-print-directory -j$(JOBS) $(PLAIN:%=sampled-%) sampled-tt_025C_1v80_extracted && \
		$(MAKE) -s --no-print-directory -j$(JOBS) $(DUALRAIL:%=reread-sampled-%) $(HOT:%=reread-sampled-%)'
	$(STEP) sample_checks $(MAKE) -s --no-print-directory -j$(JOBS) $(RELEASE:%=sample-checked-%)
	$(STEP) constraints $(SOLOSEED) flows/check_constraints.tcl -D corner=tt_025C_1v80 -D sample=true -D jobs=$(JOBS)
	$(STEP) lanes $(SOLOSEED) flows/mc.tcl -D jobs=$(JOBS) -D samples=100 -D sample=true \
		-D mc_cells=sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1
	$(STEP) reference $(SOLOSEED) flows/reference.tcl -D jobs=$(JOBS) -D sample=true
	$(STEP) proofs $(SOLOSEED) flows/proof.tcl -D jobs=$(JOBS) -D sample=true
	$(STEP) signoff_soloseed_sample signoff run signoff/soloseed_sample.toml
	$(STEP) signoff_dualrail_sample signoff run signoff/dualrail_sample.toml
	$(STEP) signoff_highlow_sample signoff run signoff/highlow_sample.toml
	$(STEP) signoff_extracted_sample signoff run signoff/extracted_sample.toml
	$(STEP) signoff_dualrail_corners_sample signoff run signoff/dualrail_corners_sample.toml
	$(STEP) signoff_hot_sample signoff run signoff/hot_sample.toml
	$(SOLOSEED) flows/check_offset.tcl
	$(SOLOSEED) flows/kit_medians.tcl -D plain=build/signoff/soloseed_sample/models/reference.tt_025C_1v80.csv \
		-D extracted=build/signoff/extracted_sample/models/reference.tt_025C_1v80.csv

sampled-%:
	$(SOLOSEED) flows/$*.tcl -D sample=true -D jobs=$(JOBS)

# in CI the dual-rail and hot samples read the netlists that the extracted sample's flow has just written
reread-sampled-%:
	$(SOLOSEED) flows/$*.tcl -D sample=true -D extract=false -D jobs=$(JOBS)

checked-%:
	for check in $(CHECKS); do $(SOLOSEED) flows/$$check.tcl -D corner=$* -D jobs=$(JOBS) || exit 1; done
	for check in $(SERIAL_CHECKS); do $(SOLOSEED) flows/$$check.tcl -D corner=$* || exit 1; done

# the hot sample holds lpflow_inputiso1p_1 alone and no level shifter, so check_ranges has nothing to judge in
# it; make release runs check_ranges on the whole hot library. The samples of the slow, fast and hot corners
# leave out check_power, to keep CI within its time, and make release runs it on their whole libraries.
sample-checked-%:
	for check in $(filter-out $(if $(filter $*,$(HOT)),check_ranges) $(if $(filter $*,$(DUALRAIL) $(HOT)),check_power),$(CHECKS)); do $(SOLOSEED) flows/$$check.tcl -D corner=$* -D sample=true -D jobs=$(JOBS) || exit 1; done
	for check in $(SERIAL_CHECKS); do $(SOLOSEED) flows/$$check.tcl -D corner=$* -D sample=true || exit 1; done
