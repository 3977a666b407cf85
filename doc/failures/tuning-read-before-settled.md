# Tuning bench reads the first cycle after a vtune step

Ring runs at tt (schematic) that held each vtune level for a few more cycles than the tuning bench did showed that
the first cycle after a step runs slow, more so after a larger step (band 49 at 1.3 V +4.0%, band 63 +2.7%), and the
second revolution after fire up to 0.16% slow at tt and 0.06% at ss_hot, where the bench read its first level. The
bench now waits two predicted periods after fire and one after each step, reads the taps' mean period over one
revolution and fails unless the next revolution agrees within 0.1% (section Pulse ring). The first settled run at
ff_cold failed on band 0 at 0.9 V, where about 32 time steps a period make single revolutions differ by up to 0.2%,
so a window that drifts is now rerun with means over four revolutions (signoff sim at ff_cold, schematic: largest
drift 971 ppm over 123 windows, band 0 rerun and settled).
