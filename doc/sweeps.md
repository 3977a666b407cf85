# Sweeps outside CI

This file is written by `make sweeps` (scripts/record_sweeps.py) from `signoff run sweeps/padpulsering_sweeps.toml`. It holds the trim search with mismatch samples at every corner, the tracking of the trim from 27 °C to 85 °C and the handover from a held 0 V on the whole transistor IP, which cost too much CPU time for CI. All figures are schematic.

The handover row below comes from `signoff sim sweeps/padpulsering_sweeps.toml handover` at every corner at commit b0e0d2a, since the whole sweep has not been run again since the handover bench was added. At tt and ff_cold the edge slipped one cycle, and at ss_hot it stood 204 ps off after 60 reference cycles without a slip.

Commit 4f96242, verdict: SIGNOFF OPEN padpulsering_sweeps (not signed off): 1 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least LO gap after the trim search with mismatch samples, 400 and 650 MHz (transistors) | at least 10 | -83.81 | ps | ss_hot sample 3 | -83.81 | 24.8 | missed on the schematic |
| Largest LO gap after the trim search with mismatch samples, 400 and 650 MHz (transistors) | at most 50 | 117.19 | ps | ff_cold sample 3 | 31.27 | 117.19 | missed on the schematic |
| Least LO gap at 85 C after trimming at 27 C and tracking, 400 and 650 MHz (transistors) | at least 10 | -5.36 | ps | tt | -5.36 | -5.36 | missed on the schematic |
| Largest LO gap at 85 C after trimming at 27 C and tracking, 400 and 650 MHz (transistors) | at most 50 | 22.54 | ps | tt | 22.54 | 22.54 | met on the schematic |
| Sampler captures the edge from a held 0 V at 400 MHz without a slipped cycle (transistors) | at least 1 | 0 |  | tt, ss_hot, ff_cold | 0 | 0 | missed on the schematic |
