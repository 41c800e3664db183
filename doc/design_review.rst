Design review: cases from a second reading of the plan
======================================================

Two cases found by reading the plan and the specification. Each was checked by the shortest
run that shows it, where its part exists.

1. Trim search started soon after power-up
------------------------------------------

*Case.* After a fast ramp of the core rail the hold node VO_M sits far above its settled
level and falls only at IL/Ch_eff (about 17 mV/us with IL = 10.75 nA and Ch_eff = 0.62 pF),
so FLAG stays high for tens of microseconds. A search that waits only 256 clocks (25.6 us)
after start keeps every bit and reports code 31.

*Held for the plan:* yes, by the same arithmetic (a 1 V lift takes about 60 us to discharge).

*Status: not built yet.* The trim logic (rtl/howrip_trim.sv) does not exist. Its rule, for
when it is written: the wait after start is at least 2048 clocks (205 us), checked against
the slowest discharge of the hold node at the corners, and the production step gets one case
that starts with a fast rail ramp. The case stands in signoff/pending. The transistor-level
search in benches/trimsearch.py starts from a settled operating point, so it cannot show this
case.

2. The response bench left the tone's starting phase open
---------------------------------------------------------

*Case.* A tone that starts downward leaves the diode off for the first half cycle; the flag
comes about half a period later than for an upward start.

*Held for the plan:* yes. benches/resp.py at tt (schematic) with IL = 8 nA: upward start
1.60 us, crest 1.50 us, trough 1.80 us, downward start 2.05 us (limit 2 us).

*Status: fixed.* The response figure is now the worst of four starting phases (0, 90, 180,
270 degrees; 180 is the downward start) and two clock phases, and the project's own row
``response_downward_start`` prints the downward start alone. IL was raised to 10.75 nA and
the gain stage's compensation cap lowered to 0.34 pF (docs/design-notes.md), so that the
downward start is flagged at the tone's second crest; the figures at each corner are in the
README's results table.
