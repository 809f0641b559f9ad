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

logic: $(LOGIC_BLOCKS:%=build/%.spice)

# ---- Synthesis and SPICE ----
# One Yosys run writes the mapped Verilog and the subcircuit, in the port
# order that the block's script sets.
build/%.spice: rtl/%.sv synth/%.tcl synth/logic.tcl
	mkdir -p build
	rm -f $@ build/$*.v
	WIRE_LOAD=$(LOGIC_WIRE) $(YOSYS) -q -l build/$*.yosys.log -c synth/$*.tcl

# Leave the including Makefile's default goal alone
.DEFAULT_GOAL := $(logic_saved_goal)
