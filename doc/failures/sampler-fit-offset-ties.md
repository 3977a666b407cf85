# Sampler fit decided by the rounding of equal offsets

The sampler sweep samples each tap offset twice. At 650 MHz at tt the charge changed sign between the two samples
of one offset, so the fit's first guess of the zero fell on that offset, and four samples lay exactly 30 ps from it,
at the edge of the window that the settled fit reads. Whether each of them was read then hung on the last bits of
the offsets, which follow the tap period taken from the gain run. Two blocks bench runs at tt side by side (schematic,
from ddc5b56, one with its gain runs solved by KLU, the tap period equal to 13 digits) wrote byte-identical sampler
records at 650 MHz and printed hold_share_650 0.7232 against 0.7507 and window_share_650 0.5324 against 0.6389. The
same tie can also put the two samples of one offset out of time order, and the fit then fails with the charge
changing sign three times.

The fit now takes offsets that agree to 1 fs as equal, keeps them in time order, and reads a sample on the window's
edge. Replayed on both records, it gives the same figures at 650 MHz, S 7.586 V/ns, hold share 0.7326, window share
0.5884 and Gm 5.214 uS, and leaves the 400 and 500 MHz figures as they were.
