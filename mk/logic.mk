# ============================================================================
# logic.mk
# Synthesis and SPICE netlist of caspian_ctrl
# ============================================================================
# Included by the project's Makefile, or run alone from the project's root:
#   make -f mk/logic.mk build/caspian_ctrl.spice

logic_saved_goal := $(.DEFAULT_GOAL)

PYTHON ?= python3
YOSYS  ?= yosys

# Yosys gives no guarantee of port order, so the subcircuit's order is set here
CTRL_PORTS := CLK SPEED PD TRK TRKB ENLO ENHI PRE

# Estimated wire load on each inner net of the block
CTRL_WIRE  := 2f

# ---- Synthesis ----
build/caspian_ctrl.v: rtl/caspian_ctrl.sv synth/caspian_ctrl.tcl
	mkdir -p build
	rm -f $@
	$(YOSYS) -q -l build/caspian_ctrl.yosys.log -c synth/caspian_ctrl.tcl

# ---- SPICE ----
build/caspian_ctrl.spice: build/caspian_ctrl.v caspian/netlist.py
	$(PYTHON) -m caspian.netlist $< $@ --ports "$(CTRL_PORTS)" --wire $(CTRL_WIRE)

# Leave the including Makefile's default goal alone
.DEFAULT_GOAL := $(logic_saved_goal)
