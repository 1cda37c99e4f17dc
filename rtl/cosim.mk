# Calibration logic for d_cosim

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/hamsub_cal_cosim.so
COSIM_SOURCES := rtl/hamsub_cal_cosim.v rtl/hamsub_cal.sv

.PHONY: cosim
cosim: $(COSIM_LIB)

# Build in a clean folder, because vlnggen stops when it finds an old inputs.h
# there. The wrapper comes first, so the library takes its name.
$(COSIM_LIB): $(COSIM_SOURCES) rtl/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -n vlnggen $(abspath $(COSIM_SOURCES)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }

# Check the result, because ngspice exits with 0 when vlnggen gives up
	test -s $@ || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }
