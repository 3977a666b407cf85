# Start-up bench lost a slow launch to its long steps at ff_cold

On the gate of commit 03791c6 the start-up bench at ff_cold ran one pulse in every start, nominal and in mismatch
samples 2 and 3, but in sample 1 no tap rose after the fire of the start from band 0 to band 63 under the shortest
hold, so the row startup_one_pulse_mismatch missed with 0 (`signoff sim` of the start-up bench at ff_cold,
schematic). In that run the fire latch flipped about 0.5 ns after the fire edge, while crit was still falling through
1.3 to 1.45 V and the solver took steps of up to 0.25 ns with the fire line ringing to 1.93 V, so the launch stopped
half way. The same deck with steps of at most 0.1 ns, and with at most 20 ps, launched 0.84 ns after the fire edge
and ran one pulse. The larger bank makes the launch at band 63 last about a nanosecond, longer than before, which
the bench's 0.25 ns idle steps no longer follow (failure note "Start-up bench with long idle steps"). The fix is a
source in the start-up and fire decks with a corner every 20 ps for 3 ns after each fire edge, which holds ngspice's
steps that short through each launch. Its first version put the corners on round times that met other sources'
corners, and ngspice wrote two rows at one time there, which the bench refuses to read; the corners now sit 7.3 ps off.
With it every start gave one pulse at every corner, nominal and in all three samples (start-up bench in the CI
rehearsal at e0d2d97, schematic).
