# Spec rows the current schematic is KNOWN to fail, with the measured evidence. The checker prints them as XFAIL in every
# report; any other failing row fails `make test`. A listed row that passes is
# printed as XPASS and fails the check, so the list cannot go stale. These are open design work in
# issue 2, not waivers: no limit was changed.
set known_failures {
    cm_settle "measured 1.39 us at ss -40 C 1.71 V and 1.10 us at ff 125 C 1.89 V (limit 1.0 us; 0.22 us at tt): SC refresh ratio too small for the slow corners"
    vocm      "measured +63 mV at ss -40 C 1.71 V (limit +-50 mV; +37 mV tt, +14 mV ff 125 C): SC-CMFB charge injection / replica-tail Vds mismatch"
}
