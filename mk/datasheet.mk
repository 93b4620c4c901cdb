# Datasheet runs and figures

DATASHEET_RUNS ?= build/datasheet
DATASHEET_CORNERS := tt ss_cold ss_hot ff_cold
DATASHEET_BENCHES := ota_ac hold_loop cmfb_loop booster_loop settle th_run model
DATASHEET_SAMPLED := calib
DATASHEET_SWEPT := bootstrap_ron
DATASHEET_UNIT := clkgen_phases bias_startup trimdac_step latch_decision bootstrap_restore bootstrap_stress latch_offset

.PHONY: datasheet datasheet_runs datasheet_plots plots

# every run behind the figures, two simulations at a time; about 75 minutes
datasheet_runs: rtl layout
	@mkdir -p $(DATASHEET_RUNS)/unit
	@set -e; for bench in $(DATASHEET_BENCHES); do \
	  echo "datasheet: $$bench at $(DATASHEET_CORNERS)"; \
	  signoff sim -j 2 $(CONFIG) $$bench --corner $$(echo $(DATASHEET_CORNERS) | tr ' ' ,) --out $(DATASHEET_RUNS)/$$bench; \
	done
	@set -e; for bench in $(DATASHEET_SAMPLED); do \
	  echo "datasheet: $$bench with its mismatch samples at tt"; \
	  signoff sim -j 2 $(CONFIG) $$bench --corner tt --out $(DATASHEET_RUNS)/$$bench; \
	done
	@set -e; for name in $(DATASHEET_SWEPT); do for corner in $(DATASHEET_CORNERS); do \
	  $(MAKE) -s --no-print-directory unit_one UNIT_NAME=$$name CORNER=$$corner UNIT_BUILD=$(DATASHEET_RUNS)/unit/$$corner; \
	done; done
	@set -e; for name in $(DATASHEET_UNIT); do \
	  $(MAKE) -s --no-print-directory unit_one UNIT_NAME=$$name CORNER=tt UNIT_BUILD=$(DATASHEET_RUNS)/unit/tt; \
	done

# the committed figures in doc/, from the runs
datasheet_plots:
	python3 benches/post/datasheet.py $(DATASHEET_RUNS) doc

# every committed plot: the layout's and the datasheet's
plots: datasheet_plots

datasheet: datasheet_runs
	$(MAKE) -s --no-print-directory datasheet_plots
