# baytrim build, benches and sign-off
CONFIG ?= signoff/baytrim.toml
CORNER ?= tt
PYTHON ?= python3
BENCHES := ac noise settle startup trim stage

.PHONY: all rtl test stage signoff compsweep $(BENCHES) clean

all: rtl

include rtl/rtl.mk

# one bench at one corner, e.g. make settle CORNER=slow
$(BENCHES): rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

compsweep:
	$(PYTHON) benches/compsweep.py

clean:
	rm -rf build spec
