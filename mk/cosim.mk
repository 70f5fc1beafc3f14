# Co-simulation builds, one .vvp for each code file

COSIM_BUILD ?= build/cosim
COSIM_SRC   := rtl/duidac_logic.sv benches/cosim/duidac_stim.sv
COSIM_HEX   := $(wildcard benches/cosim/*.hex)
COSIM_VVP   := $(patsubst benches/cosim/%.hex,$(COSIM_BUILD)/%.vvp,$(COSIM_HEX))
IVERILOG    ?= iverilog
VVP         ?= vvp

.PHONY: cosim
cosim: $(COSIM_VVP)

# ngspice lowers the case of a d_cosim path, so code files need lower-case names. A bad code file stops
# Icarus but not ngspice under d_cosim, so each build runs its .vvp alone once with +check_codes.
$(COSIM_BUILD)/%.vvp: benches/cosim/%.hex $(COSIM_SRC)
	@case "$*" in *[A-Z]*) echo "cosim: $< must have a lower-case name (ngspice lowers sim_args)"; exit 1;; esac
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -DCODES=\"$(abspath $<)\" -o $@.tmp $(COSIM_SRC)
	$(VVP) -n $@.tmp +check_codes || { rm -f $@.tmp; exit 1; }
	mv $@.tmp $@
