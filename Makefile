# LAHSH build and test

CONFIG := signoff/lahsh.toml
CORNER ?= tt

.PHONY: all setup sim test clean
all: rtl layout

# tools and Python packages, once a checkout
setup: build/setup.done
build/setup.done: requirements.txt .ci/setup
	.ci/setup
	@mkdir -p build && touch $@

include $(sort $(wildcard mk/*.mk))

# whole track-and-hold at one corner
sim: setup rtl
	signoff sim $(CONFIG) th_run --corner $(CORNER)

# measurement and logic tests
test: setup rtl
	python3 -m pytest -q tests crossings
	$(MAKE) -s --no-print-directory logic_test

clean:
	rm -rf build
