# ============================================================================
# logic.mk
# Synthesis and SPICE netlists of the logic blocks
# ============================================================================
# Included by the project's Makefile, or run alone from the project's root:
#   make -f mk/logic.mk logic

logic_saved_goal := $(.DEFAULT_GOAL)

YOSYS ?= yosys

# Estimated wire load on each inner net of a block
LOGIC_WIRE := 2f

LOGIC_BLOCKS := caspian_ctrl caspian_ready

.PHONY: logic

logic: $(LOGIC_BLOCKS:%=build/%.spice) build/caspian_ready.vvp

# ---- Synthesis and SPICE ----
# One Yosys run writes the mapped Verilog and the subcircuit, in the port
# order that the block's script sets.
build/%.spice: rtl/%.sv synth/%.tcl synth/logic.tcl
	mkdir -p build
	rm -f $@ build/$*.v
	WIRE_LOAD=$(LOGIC_WIRE) $(YOSYS) -q -l build/$*.yosys.log -c synth/$*.tcl

# ---- caspian_ready for co-simulation ----
# The benches run this through ngspice's d_cosim. The time scale goes ahead of the
# RTL because without it Icarus counts in seconds and READY never rises.
build/caspian_ready.vvp: rtl/caspian_ready.sv
	mkdir -p build
	printf '`timescale 1ns/1ps\n' > build/timescale.v
	iverilog -g2012 -o $@ build/timescale.v $<

# Leave the including Makefile's default goal alone
.DEFAULT_GOAL := $(logic_saved_goal)
