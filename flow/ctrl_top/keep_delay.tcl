# the delay line is a chain of buffers to the resizer, which would remove or resize it
foreach inst [[ord::get_db_block] getInsts] {
    if {[string match "sky130_fd_sc_hd__dlygate*" [[$inst getMaster] getName]]} {
        $inst setDoNotTouch 1
    }
}
