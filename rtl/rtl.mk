# Trim search logic: co-simulation build, logic bench, flow

IVERILOG ?= /usr/local/bin/iverilog
VVP ?= /usr/local/bin/vvp
RTL_SOURCES := rtl/sar_trim.sv

.PHONY: rtl logic-bench flow

# Compiled design for ngspice d_cosim (ivlng loads it by path)
rtl: build/rtl/sar_trim.vvp

build/rtl/sar_trim.vvp: $(RTL_SOURCES)
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -s sar_trim -o $@ $(RTL_SOURCES)

# Search bench and reset test, built from source each time
logic-bench:
	@IVERILOG=$(IVERILOG) VVP=$(VVP) sh tb/logic_bench.sh

# OpenROAD flow of the logic at the slow and fast corners
flow:
	@sh flow/run_flow.sh
