# Gain runs' means beat with the time step

CI on the submitting machine printed no 650 MHz rows of the drawn loads bench at ff_cold at c21a462, where the
rehearsals here had printed them. The same part run here alone (`DRAWN_TARGETS=650`, `signoff sim` at ff_cold, drawn
gate's extraction in the schematic ring) stopped the same way: band 27 at 1.005 V drifted -63 ppm between two means of
four cycles, over the 50 ppm that a gain run allows. Of five such runs, with the gain runs' step at 10, 10.05 and 9.95
ps, the survey's step 0.3% longer and KLU off, two stopped there (-63 and -81 ppm), and three gave 650 MHz bandwidths
of 1.90 to 1.95 MHz (model fitted to those runs).

The ring had settled. Its single periods at 1.005 V ran from 1441.22 to 1441.38 ps and back every eight cycles, where
1441.3 ps over the 10 ps step leaves 0.13 of a step a cycle, a beat of 7.7 cycles; two means of four then fall on
opposite halves of it. The same deck at trtol 1 or at reltol 1e-4 held the periods within 0.07 fs from the third cycle
after the step on, and at 5 ps steps within 2 fs. These copies of the bench's deck ran once by hand outside the bench,
so their pulses were not counted as the bench counts them; their tap 0 periods lay within 0.15% of the bench's own
runs, whose windows each carried one pulse. The slower settling over about ten cycles that the failure note on the
drawn gate's loads gave for this band was this beat.

No one setting removes it everywhere. Means of six cycles after three left cut the beat of eight cycles, but a longer
beat at 1.008 V (periods rising from 1439.55 to 1439.70 ps over 14 cycles) still drifted -62 ppm. trtol 1 and 2,
reltol 1e-4 and 40 ps step limits each left some levels scattering by 0.1 to 0.25 ps at ss_hot or ff_cold (schematic
band 15 at ss_hot, drawn band 27 at ff_cold), for 1.4 to 2.1 times the CPU time of the 10 ps run (the same hand-run
copies, schematic ring with the extracted gate at ff_cold and the schematic ring at ss_hot).

The fix: a gain run whose means drift apart runs once more at 5 ps steps, where the two levels that had stopped (-63
ppm at 1.005 V, -62 ppm at 1.008 V) kept within 4 ppm, and the bench stops only if the finer step drifts too, since a
ring that is still settling drifts at any step. With it, the 650 MHz part with the survey's step 0.3% longer drifted
-70 ppm at 1.005 V at 10 ps, kept within 3.4 ppm on its run at 5 ps and gave 1.936 MHz, and the whole bench at ff_cold
gave 2.513, 2.519 and 1.915 MHz at 400, 500 and 650 MHz with no second run (`signoff sim` at ff_cold on this change,
drawn gate's extraction in the schematic ring, model). The drawn loads bench reads its gain runs as the blocks bench
does (three cycles left, two means of three), in place of eight left and two means of four. The 5 ps run costs about
1.6 times the 10 ps run (230 against 141 CPU-seconds for hand-run copies of the drawn ring's 650 MHz deck at ff_cold),
and only where the first one drifts.
