# Turvane build and test entry points
CORNER ?= tt
PYTHON ?= python3
# the Python that has the klayout module
PYTHON_EXE ?= $(PYTHON)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: build logic logic-test model-test test pytest loop osc inj spur trim div bias layout pictures signoff clean

build: logic layout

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

# drawn banks, from the kit's device generators in Magic
PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BANKS := tvn_bank_coarse tvn_bank_fine

layout: $(BANKS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/bank.tcl cells/%.spice
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1 \
		|| { tail -20 $*.log; exit 1; }
	test -s $@

# pictures of the drawn banks for the documents
pictures: layout
	for bank in $(BANKS); do $(PYTHON_EXE) doc/plot_bank.py build/layout/$$bank.gds doc/$$bank.png || exit 1; done

signoff:
	@for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
