# ============================================================================
# caspian_ctrl.tcl
# Yosys synthesis of caspian_ctrl to sg13g2 cells
# ============================================================================
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty  [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set output   build/caspian_ctrl.v

# ---- Read ----
yosys read_liberty -lib $liberty
yosys read_slang rtl/caspian_ctrl.sv
yosys hierarchy -check -top caspian_ctrl

# ---- No storage ----
yosys proc
yosys flatten
yosys select -assert-none {t:$*ff*} {t:$*dlatch*} {t:$sr*} {t:$*mem*}

# ---- Map ----
yosys opt
yosys techmap
yosys opt
yosys abc -liberty $liberty
yosys opt_clean -purge

# A port joined to another port by an assign has no SPICE form, so it gets a
# buffer. Constants get tie cells.
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge

# ---- Checks ----
yosys check -assert -mapped
yosys select -assert-none {t:$*}
yosys select -assert-none t:sg13g2_*df* t:sg13g2_dlh* t:sg13g2_dll* t:sg13g2_*lgcp* t:sg13g2_sighold
yosys tee -o build/caspian_ctrl.stat stat -liberty $liberty

# ---- Write ----
yosys write_verilog -noattr -noexpr $output
