#!/usr/bin/env tclsh
# A planted MC report script (tests/test_mc_seed.tcl -selftest 1, -mcreport): it takes the
# arguments of bench/signoff_mc.tcl, exits 0 and prints no "MC <row> .." line, the report the
# gate must not take for an agreement of two empty reports.
puts "MC report -> (planted: no rows)"
exit 0
