# ============================================================================
# caspian_ctrl.tcl
# Yosys synthesis of caspian_ctrl to sg13g2 cells
# ============================================================================
source [file join [file dirname [info script]] logic.tcl]

set top   caspian_ctrl
set ports {CLK SPEED PD TRK TRKB ENLO ENHI PRE}

# ---- Read ----
read_block $top

# ---- No storage ----
yosys select -assert-none {t:$*ff*} {t:$*dlatch*} {t:$sr*} {t:$*mem*}

# ---- Map ----
map_block

# ---- Checks ----
yosys select -assert-none t:sg13g2_*df* t:sg13g2_dlh* t:sg13g2_dll* t:sg13g2_*lgcp* t:sg13g2_sighold
# the switch drivers keep their hand-picked cells
foreach {driver cell} {u_gate sg13g2_nand2_2 u_trk sg13g2_inv_8 u_split sg13g2_inv_8 u_trkb sg13g2_inv_16} {
    yosys select -assert-count 1 $top/$driver $top/t:$cell %i
}
yosys tee -o build/$top.stat stat -liberty $liberty

# ---- Write ----
yosys write_verilog -noattr -noexpr build/$top.v
write_block_spice $top $ports $::env(WIRE_LOAD) build/$top.spice
