# Loop rings after the sampler buffer was widened

With the sampler buffer sized for the tracking sampler, the sampled slope rose about four times. The 1 us loop runs
then settled with a slowly decaying ring of about 350 ns period. At the end of the run the last ten sampled errors
still spread over 7.7 ps at tt and 5.2 ps at ss_hot, against the 3 ps that the lock decision allows, so neither run
is declared locked. The LO0 frequency was within 69 ppm (tt) and 2 ppm (ss_hot) of 500 MHz.

Not fixed yet. The loop gain is now above the plan, so Gm, the filter zero or the sampler's on-time must be set again
from the measured slope before the lock rows can be met.
