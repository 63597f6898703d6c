# trim search cases at the decision levels and across two LSBs, outside CI: make searchcases
SEARCH_JOBS ?= 3

.PHONY: searchcases

searchcases: rtl extracted
	$(PYTHON) benches/searchcases.py --jobs $(SEARCH_JOBS)
