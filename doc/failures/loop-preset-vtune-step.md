# Loop presets read after a vtune step

The first settled preset runs stepped vtune from 0.5 to 1.3 V while the ring ran, and read each level from three
reference cycles after the step. At tt band 31 the reference-cycle means at 1.3 V still moved by 248 and 83 ppm from
cycle to cycle (mean of the twelve taps), while a level read after a fire agreed within 6 ppm from its first two
cycles (loop bench at tt, schematic, on e713373 with the settled reader). The ring settles over tens of
nanoseconds after a large vtune step. Every preset level now starts from the idle hold and a fire, and only the
small step that measures the ring's vtune load is taken while the ring runs.
