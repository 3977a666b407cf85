# Tracking could not follow a gap that opens

Tracking never applied a code at or above the lowest code that had called short since the search, and the search sets
that ceiling one code above its result. A gap that opens with temperature therefore stayed open until the next lock
declaration: searched at -40 C and warmed to 85 C, the largest gap reached 61 ps in the model of case
`k7_track_noisy_short` (design review, finding R20-4; logic bench at tt at 5b73795, gap model of the case).

After 16 clean windows held under the ceiling, the trim rule now reads one window at the gap detector's raised
threshold (gap_raise: the threshold one trim step and a noise margin higher). A clean window there shows that the
code above is clean with the margin, so the trim moves up one code without applying an untried code, and the ceiling
moves up with it. The detector's raised threshold is not built yet, so the window sits behind the controller's
parameter RaisedGap, 0 by default. The logic bench runs every case on the controller built with it at 0, as the
product is, where `k7_track_noisy_short` and `k7_tracking_raised_rule` are listed misses (largest gap up to 61.0 ps),
and runs those two cases again on a second build with it at 1, where they pass (largest gap at most 49.1 ps; logic
bench at tt at 4e66fb8).
