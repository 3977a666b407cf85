"""Fire bench: one start at the slowest band, from feedback mode under the idle hold with a held fire"""

import spice
import startup

# At band 63 the fire pulse is open longest against the gate's reset, so a fire latch that closes late shows here.
START = ("band63_from_feedback", 63, startup.FIRST)


def main():
    env = spice.corner()
    (pulses, period), = startup.run_starts(env, "first", [START])
    print(f"pulses = {pulses}")
    if pulses == 1:
        print(f"period_ps = {period:.3f}")


if __name__ == "__main__":
    spice.run_bench(main)
