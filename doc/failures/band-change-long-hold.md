# Band change under a long idle hold

Finding L6 saw band 15 and then band 0 at ss_hot restart with more than one pulse under a 12 ns idle hold (111 tap
rises in 14.2 ns instead of 102, trim 63 on the gate that still carried the trim), and with one pulse under a 6.22 ns
hold. Rebuilt from the tuning bench's plan with those holds (idle on, band bits 50 ps later, release, fire 0.2 ns
after it), the same change gave 99 tap rises in 14.2 ns, one pulse at 598 MHz, on that earlier gate under both holds,
and one pulse on the present gate (schematic ring runs at ss_hot). The run that showed the extra pulses could not be
rebuilt, so its cause is not known. A bank unit switched onto crit with a stale charge is not enough by itself,
because the hold cuts the foot and keeps the precharge on, so crit is back at the rail long before the release.
The start-up bench now changes the band from 63 to 0 and back under the controller's shortest hold (band change,
40 ns from the new band to the release) and its longest (restart, 140 ns), and counts the pulses of each start.
