# Sweeps outside CI

This file is written by `make sweeps` (scripts/record_sweeps.py) from `signoff run sweeps/padpulsering_sweeps.toml`. It holds the trim search with mismatch samples at every corner, the tracking of the trim from 27 °C to 85 °C and the handover from a held 0 V on the whole transistor IP, which cost too much CPU time for CI. All figures are schematic.

Commit e60a85a, verdict: SIGNOFF FAIL padpulsering_sweeps (not signed off): 1 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least LO gap after the trim search with mismatch samples, 400 and 650 MHz (transistors) | at least 10 | 13.19 | ps | ss_hot sample 1 | 13.19 | 21.34 | met on the schematic |
| Largest LO gap after the trim search with mismatch samples, 400 and 650 MHz (transistors) | at most 50 | 28.34 | ps | tt sample 3 | 15.44 | 28.34 | met on the schematic |
| Least LO gap at 85 C after trimming at 27 C and tracking, 400 and 650 MHz (transistors) | at least 10 | 13.23 | ps | tt | 13.23 | 13.23 | met on the schematic |
| Largest LO gap at 85 C after trimming at 27 C and tracking, 400 and 650 MHz (transistors) | at most 50 | 15.74 | ps | tt | 15.74 | 15.74 | met on the schematic |
| Sampler captures the edge from a held 0 V at 400 MHz without a slipped cycle (transistors) | at least 1 | 0 |  | tt | 0 | 0 | missed on the schematic |
