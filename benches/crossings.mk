# crossings of the specification's ranges, outside CI: make crossings
CROSSING_CORNERS := slow_cold,ff_hot_low,ss_rc_bcs,ff_rc_wcs,sf_hot_low,sf_cold_low,fs_hot_low,fs_cold_low,tt_cold_low,tt_hot_low,tt_cold_high,tt_hot_high,ss_cold_high,ss_hot_high,ff_cold_low,ff_hot_high
CROSSING_BENCHES := startup ac dac settle trim
CROSSING_RUNS := build/crossings
CROSSING_JOBS ?= 7

.PHONY: crossings

# Every testbench runs even when one before it fails, and its exit status goes into its log,
# so that the document records the failure.
crossings: rtl extracted
	mkdir -p $(CROSSING_RUNS)
	for bench in $(CROSSING_BENCHES); do \
	  command="signoff sim benches/crossings.toml $$bench --corner $(CROSSING_CORNERS) --samples 0 -j $(CROSSING_JOBS) --out $(CROSSING_RUNS)/$$bench"; \
	  { echo "command: $$command"; echo "date: $$(date -u '+%Y-%m-%d %H:%M')"; $$command; echo "exit: $$?"; } \
	    > $(CROSSING_RUNS)/$$bench.log 2>&1; \
	done
	$(PYTHON) benches/crossings.py $(CROSSING_RUNS) --corners $(CROSSING_CORNERS) --benches "$(CROSSING_BENCHES)"
