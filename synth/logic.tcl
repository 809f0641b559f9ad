# ============================================================================
# logic.tcl
# Shared Yosys steps of the logic blocks
# ============================================================================
set pdk_root  [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set cell_root [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell]
set liberty   [file join $cell_root lib sg13g2_stdcell_typ_1p20V_25C.lib]
set kit_spice [file join $cell_root spice sg13g2_stdcell.spice]

# ----------------------------------------------------------------------------
# Read and map
# ----------------------------------------------------------------------------
proc read_block {top} {
    yosys read_liberty -lib $::liberty
    yosys read_slang rtl/$top.sv
    yosys hierarchy -check -top $top
    yosys proc
    yosys flatten
}

proc map_block {} {
    yosys opt
    yosys techmap
    yosys opt
    yosys dfflibmap -liberty $::liberty
    yosys opt
    yosys abc -liberty $::liberty
    yosys opt_clean -purge

    # A port joined to another port by an assign has no SPICE form, so it
    # gets a buffer. Constants get tie cells.
    yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
    yosys insbuf -buf sg13g2_buf_1 A X
    yosys opt_clean -purge

    yosys check -assert -mapped
    yosys select -assert-none {t:$*}
}

# ----------------------------------------------------------------------------
# SPICE subcircuit
# ----------------------------------------------------------------------------
# Objects of the current module, without the module's name
proc listed {pattern} {
    set names {}
    foreach line [split [yosys tee -q -s result.string select -list {*}$pattern] "\n"] {
        if {[regexp {^[^/]+/(.+)$} [string trim $line] -> name]} {
            lappend names $name
        }
    }
    return $names
}

# Blackboxes of the kit cells with their subcircuits' pin order, supplies
# included, so that write_spice lists every pin as the kit's SPICE does
proc read_kit_pins {path} {
    set handle [open $::kit_spice]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text

    set handle [open $path w]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.subckt\s+(sg13g2_\S+)\s+(.*)$} $line -> cell pins]} {
            set pins [regexp -all -inline {\S+} $pins]
            puts $handle "(* blackbox *) module $cell ([join $pins {, }]);"
            puts $handle "  inout [join $pins {, }];"
            puts $handle "endmodule"
        }
    }
    close $handle
    yosys read_verilog -lib -overwrite $path
}

proc write_block_spice {top ports wire_load output} {
    yosys cd $top

    # Inner nets named net1, net2 and so on, bits as name_index
    yosys splitnets -format _
    set index 0
    foreach wire [listed {w:$*}] {
        yosys rename $wire net[incr index]
    }

    # Ports in the subcircuit's order: each is renamed, demoted and joined to
    # a new port of its own name, which takes the next place in the list.
    set inputs  [listed i:*]
    set outputs [listed o:*]
    if {[lsort $ports] ne [lsort [concat $inputs $outputs]]} {
        error "$top has ports [concat $inputs $outputs], not $ports"
    }
    foreach port $ports {
        yosys rename $port ${port}_pin
        yosys delete -port ${port}_pin
        if {$port in $inputs} {
            yosys add -input $port 1
            yosys connect -set ${port}_pin $port
        } else {
            yosys add -output $port 1
            yosys connect -set $port ${port}_pin
        }
    }
    yosys opt_clean -purge

    # Supplies last, on every cell
    yosys add -inout VDDL 1
    yosys add -inout VSS 1
    set cells [listed t:sg13g2_*]
    foreach cell $cells {
        yosys connect -port $cell VDD VDDL
        yosys connect -port $cell VSS VSS
    }
    read_kit_pins build/$top.pins.v
    set loaded [listed {w:* x:* %d}]

    yosys cd
    yosys setattr -mod -unset top $top
    yosys write_spice -neg VSS -pos VDDL $output

    # Estimated wire load on each inner net, before the subcircuit's end
    set handle [open $output]
    set text [read $handle]
    close $handle
    # An assign between nets would come out as a voltage source, and an open
    # pin as an _NC net.
    if {[regexp {\mDC 0\M|\m_NC} $text]} {
        error "write_spice gave a jumper or an open pin in $top"
    }
    set loads ""
    foreach net [lsort $loaded] {
        append loads [format "Xw_%-14s %-14s VSS cparasitic c=%s\n" $net $net $wire_load]
    }
    if {![regsub -nocase "\n(\\.ENDS $top)\n" $text "\n$loads\\1\n" text]} {
        error "write_spice gave no subcircuit $top"
    }
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
}
