# Tap edge fit on a pulse of half a period

On the gate reset from three stages downstream, a run of the blocks bench's fits at ss_hot gave no loop figures at
650 MHz ("the pulse crosses 0.171 V more than once each way in one period"). Tap 0 was high for about 780 ps of a
1540 ps period, and the fit of one period opened its window half a period before a rise, so the previous pulse's
fall sat on the window's edge and was counted at 10% but not at 90%. The window now opens in the middle of the low
time before the rise, which holds for any width the gate's bounds allow. The edge fit at 650 MHz at ss_hot then
gave one rise and one fall at every level on the same waveform, and a test with a 780 ps pulse in a 1540 ps period
fails on the earlier window and passes on the new one.
