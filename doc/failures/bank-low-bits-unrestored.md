# Bank bits without their own precharge weighed less

On the gate of commit 03791c6, with 2 by 5 um bank units and precharge devices on bits 3 to 5 only, each carry into
bit 3 stepped the period far more than one unit: at ss_hot band 23 ran 553.7 MHz at 0.9 V and band 24 466.1 MHz, a
step of 17% where one unit in 31 should give about 3% (loop bench presets, schematic). The tuning bench's band guesses
showed steps of 13 to 15% at every carry into bit 3 at tt. Bits 0 to 2 restored their units only through their
switches within the reset, so they weighed less than the bits that their own precharge restores from the capacitor
side. The overlap of adjacent bands fell to 3.3% at ss_hot, and 500 MHz landed at 1.05 V on band 24, where Kv/f is
0.60 per volt and the fitted bandwidth 3.84 MHz missed the 3.6 MHz of the row loop_margin_500 (blocks bench at
ss_hot). With a precharge device on every bit, about 0.31 um a unit (1.25, 0.63 and 0.42 um on bits 2, 1 and 0), the
steps at ss_hot are 2 to 5% and the least overlap 8.6% (tuning bench at ss_hot, schematic).
