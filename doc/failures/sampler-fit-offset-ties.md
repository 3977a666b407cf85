# Sampler fit decided by the rounding of equal offsets

The sampler sweep samples each tap offset twice. When the charge changes sign between the two samples of one offset,
the fit's first guess of the zero falls on that offset, and four samples lie exactly 30 ps from it, at the edge of
the window that the settled fit reads. Whether each of them was read then hung on the last bits of the offsets, which
follow the tap period taken from the gain run. Two blocks bench runs at tt side by side (schematic, from ddc5b56, one
with its gain runs solved by KLU, the tap period equal to 13 digits) wrote byte-identical sampler records at 650 MHz
and printed hold_share_650 0.7232 against 0.7507 and window_share_650 0.5324 against 0.6389. The same tie can put
the two samples of one offset out of time order, and the fit then fails with the charge changing sign three times.

The fit now takes offsets that agree to 1 fs as equal, keeps them in time order, and reads a sample on the window's
edge. Replayed on the recorded runs (schematic), it changes the figures only where the zero fell on a pair:

| Corner, frequency (run) | S V/ns | Hold share | Window share | Bandwidth MHz | Peaking dB |
|---|---|---|---|---|---|
| tt, 650 MHz (blocks at ddc5b56) | 7.549 to 7.586 | 0.7232 to 0.7326 | 0.5324 to 0.5884 | 2.051 to 2.091 | 2.000 to 1.936 |
| ss_hot, 650 MHz (blocks at ddc5b56) | 5.527 to 5.234 | 0.7620 to 0.7356 | 0.7268 to 0.7802 | 1.507 to 1.393 | 1.833 to 1.899 |
| ff_cold, 500 MHz (CI rehearsal at 60531a7) | 10.399 to 10.295 | 0.6991 to 0.7075 | 0.3943 to 0.4972 | 2.844 to 2.724 | 2.313 to 2.226 |
| ff_cold, 650 MHz (CI rehearsal at 60531a7) | 10.023 to 10.147 | 0.7228 to 0.7090 | 0.4247 to 0.4487 | 2.851 to 2.843 | 2.257 to 2.242 |

Both tt records give the same figures with the new fit. The 400 MHz figures at all three corners and the 500 MHz
figures at tt and ss_hot do not change.
