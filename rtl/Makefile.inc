# ============================================================================
# Makefile.inc    build of the sequencer's d_cosim library
# ============================================================================

RTL_DIR     := rtl
RTL_BUILD   := build/rtl
RTL_SOURCES := $(RTL_DIR)/tune_seq_cosim.v $(RTL_DIR)/tune_seq.sv
RTL_LIBRARY := $(RTL_BUILD)/tune_seq_cosim.so

.PHONY: rtl
rtl: $(RTL_LIBRARY)

# vlnggen names the library after the first .v file and refuses to run beside
# an old inputs.h, so the object folder is removed before each build. The
# compiler gets no -march=native, which gcc 12 miscompiles on some hosts.
$(RTL_LIBRARY): $(RTL_SOURCES) $(RTL_DIR)/Makefile.inc
	rm -rf $(RTL_BUILD)/tune_seq_cosim_obj_dir $@
	mkdir -p $(RTL_BUILD)
	cd $(RTL_BUILD) && ngspice vlnggen -- --top-module tune_seq_cosim -Wall \
	    $(addprefix $(CURDIR)/,$(RTL_SOURCES))
	test -f $@
