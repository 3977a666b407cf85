# Pulse width grows too slowly with the band

With the reset taken from the next gate's output, the width is one stage delay plus the reset path, while the gap
window needs about three stage delays. The tuning bench runs (schematic) gave LO0 high times of 382 to 519 ps over
the trim at 650 MHz at tt and 468 to 594 ps near 650 MHz at ss_hot, against a window of 335 to 375 ps, and 407 to
526 ps at 409 MHz at ff_cold against 575 to 615 ps. The reset path (NOR, precharge, output fall) alone takes about
230 ps at tt and 310 ps at ss_hot.

Not fixed yet. A trim half as long again (L = 1.2 um a unit) reached 661 ps at 473 MHz at tt but cost the top of ss_hot
(642 MHz at 1.3 V, below 650), so the trim kept is L = 0.8 um. A reset NOR pull-down of 4 um instead of 2 um cut the
LO0 high time on band 0 at ss_hot (trim 0, vtune 1.3 V, schematic ring runs) from 460 to 379 ps, but the ring there
fell from 671 to 652 MHz, and it also shortens the trim's reach. The cure needs a shorter reset path at the fast
bands and a width that grows faster with the band.
