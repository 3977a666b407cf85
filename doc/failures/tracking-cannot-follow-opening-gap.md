# Tracking could not follow a gap that opens

Tracking never applied a code at or above the lowest code that had called short since the search, and the search sets
that ceiling one code above its result. A gap that opens with temperature therefore stayed open until the next lock
declaration: searched at -40 C and warmed to 85 C, the largest gap reached 61 ps in the model of case
`k7_track_noisy_short` (design review, finding R20-4; logic bench at tt at 5b73795, gap model of the case).

After 16 clean windows held under the ceiling, the trim rule now reads one window at the gap detector's raised
threshold (gap_raise: the threshold one trim step and a noise margin higher). A clean window there shows that the
code above is clean with the margin, so the trim moves up one code without applying an untried code, and the ceiling
moves up with it. The detector's raised threshold is not built yet, so the window sits behind the controller's
parameter RaisedGap, 0 by default, and the logic bench builds the controller with it at 1.
