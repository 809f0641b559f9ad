# ============================================================================
# caspian_ready.tcl
# Yosys synthesis of caspian_ready to sg13g2 cells
# ============================================================================
source [file join [file dirname [info script]] logic.tcl]

set top   caspian_ready
set ports {CLK SPEED PD READY}

# ---- Read ----
read_block $top

# ---- Map ----
map_block

# ---- Checks ----
# Every register is a kit flop with an asynchronous clear, and nothing else
# stores.
yosys select -assert-none t:sg13g2_dlh* t:sg13g2_dll* t:sg13g2_*lgcp* t:sg13g2_sighold
yosys select -assert-none t:sg13g2_*df* t:sg13g2_dfrbp* %d
yosys select -assert-min 1 t:sg13g2_dfrbp*

# READY is the Q of one flop and nothing else drives it, so no gate can
# glitch it when the count restarts.
yosys select -assert-count 1 w:READY %ci1 w:READY %d
yosys select -assert-count 1 w:READY %ci1:+\[Q\] w:READY %d t:sg13g2_dfrbp* %i
yosys tee -o build/$top.stat stat -liberty $liberty

# ---- Write ----
yosys write_verilog -noattr -noexpr build/$top.v
write_block_spice $top $ports $::env(WIRE_LOAD) build/$top.spice
