# tst_slice: unit slice of the driver (lane cell, slice.pitch wide). Drawing shared with
# the edge dummy in slice_common.tcl (see its header for the floorplan).
source [file join [file dirname [info script]] slice_common.tcl]
::tst::lay::slice tst_slice 0
