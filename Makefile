# Turvane build and test entry points
CORNER ?= tt
PYTHON ?= python3
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: build logic logic-test model-test test pytest loop osc inj spur trim div bias signoff clean

build: logic

logic:
	$(MAKE) -C rtl cosim

logic-test:
	$(MAKE) -C rtl lint tb reset

model-test:
	$(MAKE) -C model run

test: pytest logic-test model-test

pytest:
	$(PYTHON) -m pytest -q tests

# main job: the transistor loop at one corner
loop:
	signoff sim signoff/turvane.toml loop --corner $(CORNER)

osc inj spur trim div bias:
	signoff sim signoff/turvane.toml $@ --corner $(CORNER)

signoff:
	@for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
