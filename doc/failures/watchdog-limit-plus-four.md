# The reference watchdog cleared lock four divided cycles past its limit

The guide gave the watchdog 16 divided cycles, but a third flip-flop behind the toggle's synchroniser and a set on the
cycle after the count reached 16 put ref_lost on the 20th divided edge after the last reference edge (design review,
finding R20-2; logic bench case `k7_watchdog_ref_stop` at tt at 5b73795, behavioural loop, at N = 8 and 13).

The count now starts from the carried Gray count's last change and sets ref_lost as it reaches 16, so locked, dz_en and
sspd_en fall and preset rises on the 18th divided edge: 16 without a change and the two of the synchroniser.
