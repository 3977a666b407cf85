# Bank capacitors switched at the bottom plate

The first bank put each MIM capacitor between crit and an NMOS switch to ground. With the switch off, the floating
bottom plate followed crit below ground, the switch's drain junction clamped it, and the "off" capacitor loaded crit
through most of the swing. The ring's range came out at 490 to 750 MHz at tt.

The switch now sits between crit and the capacitor, whose other plate is grounded. It is a PMOS, because the stage
delay is set by crit falling from the rail to the output inverter's trip near 1 V, which a PMOS passes. The ring bench
at tt then reached 300 to 850 MHz.
