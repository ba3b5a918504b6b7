# The delay line, and the buffers that give output ports of equal logic their own nets, are buffers to the
# resizer, which would remove them. Ports on one net are shorted ports to LVS. A constant port needs no buffer,
# because the tie cells are split one to a port before the buffers go.
proc tied {iterm} {
    set net [$iterm getNet]
    if {$net eq "NULL"} {
        return 0
    }
    foreach driver [$net getITerms] {
        if {[$driver isOutputSignal] && [string match "sky130_fd_sc_hd__conb*" [[[$driver getInst] getMaster] getName]]} {
            return 1
        }
    }
    return 0
}

set kept {}
foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if {[string match "sky130_fd_sc_hd__dlygate*" $master]} {
        lappend kept $inst
    } elseif {[string match "sky130_fd_sc_hd__buf_*" $master]} {
        set output [$inst findITerm X]
        if {$output ne "NULL" && [$output getNet] ne "NULL" && [llength [[$output getNet] getBTerms]] > 0
                && ![tied [$inst findITerm A]]} {
            lappend kept $inst
        }
    }
}

# supplies first, because the later global connection leaves an instance that may not be touched unconnected
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect

foreach inst $kept {
    $inst setDoNotTouch 1
}
