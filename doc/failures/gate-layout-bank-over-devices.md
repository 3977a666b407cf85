# Bank over the gate's devices loaded crit with its bottom plate

With the MIM bank drawn over the gate's devices (cap_mim_m3_1 between met3 and met4, the routing below on li, met1 and
met2) the cell shrank from 30.8 by 59.7 um to 30.8 by 35.5 um, but crit's extracted wire rose from 27.9 to 38.5 fF,
the tap from 24.6 to 30.3 fF and rst from 9.7 to 12.4 fF (`python3 layout/draw_gate.py`, both drawings from the gate
of commit 7b0e02e with one switch row, extracted layout). Crit's capacitance to vss alone went from 3.9 to 14.3 fF,
because the bottom plate is one met3 sheet at vss over crit's met2 bars, stubs and feed. The bank therefore stays
above the devices, its drops at its lower edge. A bank over the devices would need its bottom plate cut to the units
with crit kept out from under them, which was not tried.
