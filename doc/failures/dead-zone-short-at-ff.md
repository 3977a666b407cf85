# Pump dead zone too short at ff_cold

The blocks bench (schematic) measured the helper pump's dead zone at 2.15 ns (up) and 2.31 ns (down) at ff_cold,
3.09 and 3.35 ns at tt and 4.35 and 4.55 ns at ss_hot. The plan asks for more than 2.5 ns at every corner, because the
handover can leave the divider phase up to 1.9 ns from the reference at 400 MHz. The dead zone is a res_high_po and
cap_mim_m3_1 ramp plus gate delays, and both passives are low at ff_cold, so it shrinks by about 1.8 to 1 between the
two corners. No change to the pump was made here. Below 2 ns of offset the pump still delivers at most 0.53 fC a cycle
at ff_cold, so the charge from the PFD's common reset pulse stays out.
