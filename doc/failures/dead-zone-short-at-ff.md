# Pump dead zone too short at ff_cold

The blocks bench (schematic) measured the helper pump's dead zone at 2.15 ns (up) and 2.31 ns (down) at ff_cold, 3.09
and 3.35 ns at tt and 4.35 and 4.55 ns at ss_hot. The plan asks for more than 2.5 ns and less than 6 ns at every
corner, because the handover can leave the divider phase up to 1.9 ns from the reference at 400 MHz. The dead zone was
a res_high_po and cap_mim_m3_1 ramp plus gate delays, and both passives are low at ff_cold, so it shrank by about 2.1
to 1 between the two corners against the 2.4 to 1 that the window allows. Below 2 ns of offset the pump still
delivered at most 0.53 fC a cycle at ff_cold, so the charge from the PFD's common reset pulse stayed out.

The resistor spreads 1.38 to 1 and the MIM capacitor 1.33 to 1 between ss_hot and ff_cold, while an NMOS gate
capacitor in inversion stays within about 2 % (operating points and AC runs of single devices on the kit's corner
models). A first attempt kept the rising ramp, put a PMOS gate capacitor in place of the MIM capacitor and moved the
detector's trip near vdd. It gave 1.87 and 2.10 ns at ff_cold and 3.15 and 3.41 ns at ss_hot (the blocks bench's pump
sweep run alone with ngspice, schematic), because |Vtp| is largest in the cold and a trip near vdd less |Vtp| comes
early on a rising ramp just where the ramp is already fastest.

The fix turns the ramp over. The node rests at vdd, falls through the resistor onto an NMOS gate capacitor while the
difference pulse lasts, and trips the detector near vdd less |Vtp|, 0.90 V below vdd at ff_cold and 0.77 V at ss_hot,
so the ramp falls furthest where the resistor is lowest. The blocks bench (schematic) now measures 3.08 and 3.15 ns at
ff_cold, 3.55 and 3.61 ns at tt and 4.08 and 4.12 ns at ss_hot, a spread of 1.33 to 1 (runs of 1253, 633 and 708 CPU
seconds). The pump currents stay within 1.5 % of their old values and the charge below 2 ns is at most 0.22 fC. A
finer sweep of the same pump deck, run alone with ngspice, finds the first charge between 3.5 and 3.75 ns at ff_cold
and between 4.75 and 5.0 ns at ss_hot on both sides, later than the straight-line fit, because the first nanosecond of
a pulse carries more charge than the rest. The loop bench at tt (schematic, 1681 CPU seconds) still locks, with a spur
of -57.86 dBc, 8.94 mW and 0.28 ps of error spread.
