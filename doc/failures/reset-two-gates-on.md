# Reset taken two gates downstream was too wide

A reset started by the output two gates downstream gives a width of two stage delays plus the reset path, which
follows the band, vtune and the corner by itself. In schematic ring runs at tt the reset path (NOR, precharge,
output fall) took about 235 ps, so the width at band 0 was 454 ps against a quarter period of 339 ps (733 MHz), and
at 650 MHz the gap could never open at ss_hot, where that path would need to stay under about 100 ps.

Driving the precharge and the foot straight from crit two gates on removed a stage but loaded crit, and the ring did
not start at tt band 63 or ss_hot band 0. The gate now starts its reset from the next gate's output, which leaves
one stage delay plus the reset path, and the trim adds the rest.
