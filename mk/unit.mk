# Unit benches of the switches, hold stage, CMFB, clocks, latch and trim DAC

CORNER ?= tt
UNIT_SEEDS ?= 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
UNIT_BUILD ?= build/unit/$(CORNER)
UNIT_LIB := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.tech/combined/sky130.lib.spice
UNIT_BENCHES := $(filter-out benches/unit/latch_offset.sp,$(sort $(wildcard benches/unit/*.sp)))
UNIT_CELLS := $(filter-out cells/lahsh_th.spice,$(sort $(wildcard cells/lahsh_*.spice)))

# process section, supply and temperature of each sign-off corner
UNIT_CORNER_tt := tt 1.8 27
UNIT_CORNER_ss_cold := ss 1.7 -10
UNIT_CORNER_ss_hot := ss 1.7 70
UNIT_CORNER_ff_cold := ff 1.9 -10

# crossings take their setting and passives from crossings/lahsh.toml
UNIT_CROSSING := $(if $(UNIT_CORNER_$(CORNER)),,$(CORNER))
UNIT_SETTING := $(or $(UNIT_CORNER_$(CORNER)),$(shell python3 crossings/corners.py setting $(CORNER)),$(error unit: unknown CORNER $(CORNER)))
UNIT_SECTION := $(word 1,$(UNIT_SETTING))
UNIT_VDD := $(word 2,$(UNIT_SETTING))
UNIT_TEMP := $(word 3,$(UNIT_SETTING))

# unit_include DECK: the deck's lines after its title, each relative .include made absolute from
# the deck's own folder, as ngspice resolves it there
unit_include = tail -n +2 $(1) | sed 's|^\.include \([^/]\)|.include $(abspath $(dir $(1)))/\1|'

# unit_deck DECK OUTPUT SECTION SEED: the deck behind a header with models, corner and cells
define unit_deck
{ head -n 1 $(1); \
  if [ -n "$(4)" ]; then echo ".option seed=$(4)"; fi; \
  $(if $(UNIT_CROSSING),python3 crossings/corners.py models $(UNIT_CROSSING) $(if $(filter %_mm,$(3)),--mismatch) || exit 1,echo ".lib $(UNIT_LIB) $(3)"); \
  echo ".temp $(UNIT_TEMP)"; \
  echo ".param vdd=$(UNIT_VDD)"; \
  for cell in $(UNIT_CELLS); do echo ".include $(CURDIR)/$$cell"; done; \
  $(call unit_include,$(1)); } > $(2)
endef

# unit_run NAME: run NAME.sp in UNIT_BUILD, print its figures, fail on any error, failed measure or
# figure without a value
# A failed dynamic gmin step is a note: ngspice goes on to true gmin and source stepping, and
# prints another "failed" line if those fail too. A bench with benches/post/unit_NAME.py gets its
# figures from that script, run in UNIT_BUILD on the files that the deck wrote.
define unit_run
cd $(UNIT_BUILD) && ngspice -b $(1).sp > $(1).log 2>&1 || { echo "unit: $(1) failed, see $(UNIT_BUILD)/$(1).log"; exit 1; }; \
if grep -E "[Ee]rror:|failed" $(1).log | grep -qvx "Warning: Dynamic gmin stepping failed"; then echo "unit: $(1) has errors, see $(UNIT_BUILD)/$(1).log"; exit 1; fi; \
if [ -f $(CURDIR)/benches/post/unit_$(1).py ]; then \
  python3 $(CURDIR)/benches/post/unit_$(1).py . >> $(1).log 2>&1 || { echo "unit: $(1) measurement failed, see $(UNIT_BUILD)/$(1).log"; exit 1; }; \
fi; \
if grep -qiE "^[a-z0-9_]+ += *(-?nan|-?inf)?$$" $(1).log; then echo "unit: $(1) printed a figure with no value, see $(UNIT_BUILD)/$(1).log"; exit 1; fi; \
grep -E "^[a-z0-9_]+ += [-+0-9.eE]+$$" $(1).log || { echo "unit: $(1) printed no figures"; exit 1; }
endef

.PHONY: unit unit_one unit_case

# unit_plain NAME: one deck at CORNER
define unit_plain
echo "unit: running $(1) at $(CORNER)"; \
$(call unit_deck,benches/unit/$(1).sp,$(UNIT_BUILD)/$(1).sp,$(UNIT_SECTION),); \
( $(call unit_run,$(1)) )
endef

# unit_offsets: latch_offset with mismatch, one run a seed, then mean, sigma and worst
define unit_offsets
offsets=""; for seed in $(UNIT_SEEDS); do \
  name=latch_offset_seed$$seed; \
  echo "unit: running latch_offset at $(CORNER) with mismatch, seed $$seed"; \
  $(call unit_deck,benches/unit/latch_offset.sp,$(UNIT_BUILD)/$$name.sp,$(UNIT_SECTION)_mm,$$seed); \
  value=$$( ( $(call unit_run,$$name) ) | sed -n 's/^latch_offset_mv = //p'); \
  [ -n "$$value" ] || { echo "unit: $$name gave no offset"; exit 1; }; \
  echo "latch_offset_seed$${seed}_mv = $$value"; offsets="$$offsets $$value"; \
done; \
echo $$offsets | awk -f benches/unit/measure/offset_stats.awk
endef

unit:
	@mkdir -p $(UNIT_BUILD)
	@set -e; for deck in $(UNIT_BENCHES); do \
	  name=$$(basename $$deck .sp); \
	  $(call unit_plain,$$name); \
	done
	@set -e; $(call unit_offsets)

# one bench by UNIT_NAME, latch_offset with its seeds
unit_one:
	@mkdir -p $(UNIT_BUILD)
	@set -e; $(if $(filter latch_offset,$(UNIT_NAME)),$(call unit_offsets),$(if $(wildcard benches/unit/$(UNIT_NAME).sp),$(call unit_plain,$(UNIT_NAME)),echo "unit: no bench benches/unit/$(UNIT_NAME).sp"; exit 1))

# one test deck by UNIT_CASE, with no models, through the checks of a bench
unit_case:
	@mkdir -p $(UNIT_BUILD)
	@set -e; name=$$(basename $(UNIT_CASE) .sp); \
	echo "unit: running case $$name"; \
	{ head -n 1 $(UNIT_CASE); $(call unit_include,$(UNIT_CASE)); } > $(UNIT_BUILD)/$$name.sp; \
	( $(call unit_run,$$name) )
