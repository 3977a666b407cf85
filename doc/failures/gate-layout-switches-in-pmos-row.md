# Bank switches in the PMOS row widened the gate

With the bank switches at the left of the PMOS row, so that crit needs no feed to a switch row, and the reset and bank
precharge PMOS in a second row above the n-well tap, crit came to 27.4 fF against 27.9 fF for the separate switch row,
but the cell grew from 30.8 to 37.6 um wide, the tap from 24.6 to 31.6 fF and rst from 9.7 to 15.9 fF, since the reset
nets needed feeds from the second row (`python3 layout/draw_gate.py`, both drawings from the gate of commit 7b0e02e,
extracted layout). A femtofarad on a tap costs about as much delay as one on crit (layout guide, Extracted wire
loads), so the drawing keeps the separate switch row.
