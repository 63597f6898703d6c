# trim search cases at the decision levels and across two LSBs, in gains 4 and 8, outside CI: make searchcases
# SEARCH_OPTIONS narrows a run while designing, e.g. "--gains 8 --schematic"
SEARCH_JOBS ?= 2
SEARCH_OPTIONS ?=

.PHONY: searchcases

searchcases: rtl extracted
	$(PYTHON) benches/searchcases.py --jobs $(SEARCH_JOBS) $(SEARCH_OPTIONS)
