# Loop presets read at a finer step than the whole-IP runs

Cause: the loop bench read its preset levels at 10 ps steps, to 50 ppm, while the whole-IP open and closed runs take
20 ps steps. The step alone moves the ring's period by about 0.1% (band 52 at ff_cold: 2078.83 ps at 10 ps against
2081.15 ps at 20 ps, schematic), so the first open run landed 175 to 1,504 ppm from the preset's point (loop bench by
`signoff sim` at ddc5b56, tt, -1,503.5 ppm; CI rehearsal at 60531a7) and the 50 ppm read bought no accuracy at the
close, at 259 to 282 CPU-seconds a corner for the check alone. At 20 ps the solver moves reference-cycle means by 70
to 140 ppm, so a 50 ppm read there would not settle.

Fix (81cbe37): the preset levels are read at the whole-IP runs' 20 ps step from two successive 5 ns window means of
the twelve taps within 0.1%, which is what a band choice and a start for the secant need; the check's three levels
are moved until they bracket the target, so the preset never lies beyond them. The 50 ppm hold stays on the whole-IP
open runs, which set vtune and the model's fit, and each open run now counts its pulses (one in every revolution from
fire). In the CI rehearsal at d10f86d (schematic) the first open run lay -1,260.6 ppm from the target at tt by
design (it starts 3 mV below the preset to give the gain) and the secant ended at +28.1 ppm after three runs.
