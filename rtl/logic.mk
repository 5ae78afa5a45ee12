# SCAN LOGIC FOR D_COSIM
COSIM_DIR     := build/cosim
COSIM_TOP     := rtl/scan_cosim.v
COSIM_SOURCES := $(COSIM_TOP) rtl/synchroniser.sv rtl/scan.sv
COSIM_LIBRARY := $(COSIM_DIR)/scan_cosim.so

.PHONY: cosim cosim-clean

cosim: $(COSIM_LIBRARY)

# vlnggen builds in the working directory and names the library after the
# first .v argument. Sources are passed relative to build/cosim so no absolute
# path ends up in the library. ngspice exits 0 even when Verilator fails, so
# the library's presence is checked.
$(COSIM_LIBRARY): $(COSIM_SOURCES) rtl/logic.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen $(addprefix ../../,$(COSIM_SOURCES)) > vlnggen.log 2>&1
	test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }

cosim-clean:
	rm -rf $(COSIM_DIR)
