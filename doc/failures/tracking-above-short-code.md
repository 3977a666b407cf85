# Tracking spent every other window on a short code

The tracking rule moved the trim one code up after every window without gap_short, so at a steady temperature it spent
every other 64-cycle window on the code above the last clean one, a code that had called short. Under the gap
detector's spread that code's gap can lie under 10 ps (design review, finding V4). With gap_short from code 40 the
trim spent 975 of 2000 locked cycles at code 40 (logic bench case `v4_tracking_stays_below_short_code` at tt at
25216f7, behavioural loop).

The rule now keeps a ceiling, the lowest code that has called short since the search, and never moves up to it; a
short window moves the trim down and lowers the ceiling. A gap that opens is then followed at the next search rather
than by tracking. The same rule is in `benches/trim_rules.py`, which the tracking bench uses and the logic bench's
tracking replays follow. At b5c6985 the case holds the trim at 39 with no cycle at code 40; the tracking bench has not
been run with the new rule.
