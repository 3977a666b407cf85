# Fastest bands limited by the reset recovery

The tuning bench at tt gave 0.01% overlap between bands 0 and 1, and fine-tune gains near zero on the fastest
codes. Above about 800 MHz the period reached the pulse width plus the reset chain's recovery, which was held long so
that the bank recharged on the slow codes. The gate then re-armed just in time for the next pulse, and vtune no longer
moved the frequency.

The reset now starts with the next gate's rising output and ends when that gate's pulse ends, so it scales with the
band instead of a fixed hold, and a wide precharge with a keeper restores the bank within it. The tuning bench figures
for this gate, with the overlap and reach of every band that serves the range, are in the padpulsering guide,
section Pulse ring.
