# Trim tracking climbs at half the benches' rate

The logic bench's replay of the tracking sequence recorded on the earlier ring (tracking bench at tt, 85 C from code
50, transistors) failed at window 2. The benches' rule moved from 51 to 52, while trim_search held 51 for a second
window, and it first reached the rule's final code 58 after 15 windows, where the rule took 10. After a window
without gap_short at the code tried up, trim_search returns to its tracking mode at that code and tries the next
code only after another window, whereas trim_rules.tracking moves up after every clean window. The search and every
falling sequence agree step for step, and both rules settle on the same pair of codes. Fix: trim_search now moves one code
up after every clean window, as the rule does, and its TryUp state is gone. The logic bench at tt then passed all 37
cases, the earlier ring's tracking replay included, with the project-written case trim_gap_sequence.txt brought to
the same rule.
