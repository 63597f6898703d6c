# baytrim build, benches and sign-off
CONFIG ?= signoff/baytrim.toml
PDK_ROOT ?= /opt/pdk
CORNER ?= tt
PYTHON ?= python3
BENCHES := ac noise settle startup trim stage model
RUN ?= build/signoff/baytrim
PLOTS_OPTIONS ?=

.PHONY: all rtl logic layout extracted pictures plots datasheet test stage signoff compsweep flow $(BENCHES) clean

all: rtl extracted

include rtl/rtl.mk
include benches/crossings.mk
include benches/searchcases.mk

# drawn blocks: one KLayout script each, GDS under build/layout
KLAYOUT ?= klayout
# the kit's PCell library writes each preprocessed cell to <cell>_pre.py in TMPDIR and deletes it
# after loading, so layout runs side by side (make -j, sign-off fault builds) each get their own
KLAYOUT_ENV = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=$(CURDIR)/build/tmp/$*
DRAWN := opamp trimdac network

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py
	mkdir -p build/layout build/tmp/$*
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r $< -rd gds=$@

# extracted netlists of the drawn blocks, parallel units merged and dummies dropped
extracted: $(DRAWN:%=build/reduced/%.spice)

build/reduced/%.spice: build/layout/%.gds circuits/%.spice baytrim/reduce.py layout/extract.toml
	signoff extract layout/extract.toml $*
	$(PYTHON) -m baytrim.reduce build/extracted/$*.spice $@ circuits/$*.spice

# layout pictures for the documentation, committed
pictures: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: layout/%.py
	mkdir -p build/tmp/$*
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r $< -rd gds=build/layout/$*.gds -rd png=$@

# datasheet pictures and results table from a sign-off run folder; the pictures need matplotlib
plots:
	$(PYTHON) -m baytrim.plots $(RUN) $(PLOTS_OPTIONS)

datasheet:
	$(PYTHON) -m baytrim.datasheet $(RUN)

# one bench at one corner, e.g. make settle CORNER=slow
$(BENCHES): rtl extracted
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test: rtl
	$(PYTHON) -m pytest -q -rs tests

# logic bench and reset test, by hand
logic:
	bash tb/run.sh build/tb

signoff: rtl extracted
	signoff run $(CONFIG)

compsweep:
	$(PYTHON) benches/compsweep.py

# the search logic through the stock OpenROAD flow, results under build/flow
flow:
	$(PYTHON) flow/run.py build/flow

clean:
	rm -rf build spec

# offset before and after the search over 100 transistor samples of the trim bench at tt, outside CI;
# the record is build/offsetspread/record.txt
.PHONY: offsetspread
offsetspread: rtl extracted
	$(PYTHON) -m baytrim.trim --spread build/offsetspread --samples 100 --seed 0 --jobs 2 $(OFFSETSPREAD_OPTIONS)
