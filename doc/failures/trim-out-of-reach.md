# Trim cannot reach the gap window

The trim bench at tt (schematic, nominal chip) placed the ring in band 14 at 650.9 MHz. Even at trim 0, the
narrowest pulse, each LO phase overlapped the next by 69.5 to 74.4 ps, so gap_short was seen at every step, the
search ended at code 0 and lo_gap_min read -74.4 ps. At 400 MHz (band 39, 399.7 MHz) the same run ended at code 50
with gaps of 23.4 to 29.0 ps, inside the 10 to 50 ps window. At ss_hot the phases overlap at both frequencies even
at trim 0 (by 15.8 to 22.2 ps at 400 MHz), and at ff_cold the slowest band runs at 430 MHz, where trim 63 still
leaves gaps of 96.7 to 101.5 ps.

The pulse width is set by the reset chain alone and does not follow the band, so at 650 MHz and tt the LO pulses
last 455 to 457 ps at trim 0 against a quarter period of 384 ps, as the design review's finding F2 predicts. This is
not fixed yet. A width that follows the band, for example a reset-delay capacitor switched with the band bits, would
leave the trim only the corners, the mismatch and the gap window. The lo_gap_min and lo_gap_max rows stay in the
pending list until the trim bench passes on such a gate.
