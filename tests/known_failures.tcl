# Spec rows the current schematic is KNOWN to fail, with the measured evidence. The checker prints them as XFAIL in every
# report; any other failing row fails `make test`. A listed row that passes is
# printed as XPASS and fails the check, so the list cannot go stale. These are open design work in
# issue 2, not waivers: no limit was changed.
set known_failures {
}
