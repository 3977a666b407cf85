# LO phases overlap at 650 MHz at every trim code

The trim bench at tt (schematic, nominal chip) placed the ring in band 14 at 650.8 MHz. Even at trim 0, the
narrowest pulse, each LO phase overlapped the next by 69.7 to 74.3 ps, so gap_short was seen at every step, the
search ended at code 0 and lo_gap_min read -74.3 ps. At 400 MHz (band 39, 399.9 MHz) the same run ended at code 50
with gaps of 23.0 to 28.4 ps, inside the 10 to 50 ps window.

The pulse width is set by the reset chain alone and does not follow the band, so at 650 MHz the LO pulses last 455
to 457 ps at trim 0 against a quarter period of 384 ps, as the design review's finding F2 predicts. This is not
fixed yet. A width that follows the band, for example a reset-delay capacitor switched with the band bits, would
leave the trim only the corners, the mismatch and the gap window. The lo_gap_min row stays in the pending list until
the trim bench passes on such a gate.
