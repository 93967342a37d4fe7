# Spec rows the current schematic is KNOWN to fail, with the measured evidence. The checker prints them as XFAIL in every
# report; any other failing row fails `make test`. A listed row that passes is
# printed as XPASS and fails the check, so the list cannot go stale. These are open design work in
# issue 2, not waivers: no limit was changed.
set known_failures {
    cm_settle "measured 1.03 us at ff 125 C 1.89 V (limit 1.0 us; 0.31 us tt 27 C, 0.76 us ss -40 C 1.71 V) after the low-Vt CMFB switches: the start-up error at ff is large and the 10 MHz refresh moves it by a fixed fraction per period"
}
