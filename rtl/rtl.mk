# Search logic compiled for d_cosim (Icarus)

RTL_SOURCES := rtl/sar_cosim.sv rtl/sar.sv

.PHONY: rtl
rtl: build/rtl/sar.vvp

build/rtl/sar.vvp: $(RTL_SOURCES)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s sar_cosim -o $@ $(RTL_SOURCES)
