# Crossings of the specification's ranges, run outside CI

CROSSINGS_CONFIG := crossings/lahsh.toml
CROSSINGS_BUILD := build/crossings
CROSSINGS_JOBS ?= 2
CROSSINGS_SIGNOFF_BENCHES := settle ota_ac hold_loop cmfb_loop booster_loop powerdown
CROSSINGS_UNIT_BENCHES := $(sort $(basename $(notdir $(wildcard benches/unit/*.sp))))

# The corner list is read only when a crossings target runs.
crossings_corners = $(shell python3 crossings/corners.py names)
crossings_runs = $(foreach bench,$(CROSSINGS_SIGNOFF_BENCHES),$(foreach corner,$(crossings_corners),$(CROSSINGS_BUILD)/$(corner)/$(bench).rc)) \
  $(foreach bench,$(CROSSINGS_UNIT_BENCHES),$(foreach corner,$(crossings_corners),$(CROSSINGS_BUILD)/$(corner)/unit_$(bench).rc))

.PHONY: crossings crossings_all crossings_test

# every bench at every crossing, then the table; fails if a run failed or a row was missed
crossings: rtl
	@rm -rf $(CROSSINGS_BUILD)
	@mkdir -p $(CROSSINGS_BUILD)
	@echo "crossings: $(words $(crossings_runs)) runs at $(crossings_corners), $(CROSSINGS_JOBS) at a time on $$(nproc) cores"
	@start=$$(date +%s); \
	$(MAKE) -s -j$(CROSSINGS_JOBS) -O --no-print-directory crossings_all; \
	echo "crossings: all runs took $$(( $$(date +%s) - start )) s with $(CROSSINGS_JOBS) parallel runs" | tee $(CROSSINGS_BUILD)/elapsed.txt
	@python3 crossings/report.py summary $(CROSSINGS_BUILD) --corners "$(crossings_corners)" \
	  --signoff "$(CROSSINGS_SIGNOFF_BENCHES)" --unit "$(CROSSINGS_UNIT_BENCHES)"

crossings_all: $(crossings_runs)

# one signoff sim a bench and crossing; its outcome is kept, never stops the others
$(CROSSINGS_BUILD)/%.rc:
	@mkdir -p $(dir $@)
	@corner=$(patsubst %/,%,$(dir $*)); bench=$(notdir $*); \
	case $$bench in \
	  unit_*) $(MAKE) -s --no-print-directory unit_one CORNER=$$corner UNIT_NAME=$${bench#unit_} UNIT_BUILD=$(CROSSINGS_BUILD)/$$corner/$$bench > $(CROSSINGS_BUILD)/$*.log 2>&1;; \
	  *) signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner --out $(CROSSINGS_BUILD)/$$corner/$$bench > $(CROSSINGS_BUILD)/$*.log 2>&1;; \
	esac; \
	echo $$? > $@; \
	python3 crossings/report.py show $(CROSSINGS_BUILD) $$corner $$bench || true

# tests of the corner header and the table
crossings_test:
	python3 -m pytest -q crossings
