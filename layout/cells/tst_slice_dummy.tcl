# tst_slice_dummy: edge dummy of the slice: the same devices at the same places as
# tst_slice (slice_common.tcl), every terminal tied to VDD/VSS; lane buses feed through.
source [file join [file dirname [info script]] slice_common.tcl]
::tst::lay::slice tst_slice_dummy 1
