# Locked-loop bench stopped before its figure had settled

pll_locked ends its run once the mean phase of the last window of 8
reference periods has moved less than 5 ps from the window before, and the
post script gives spo_ps only when the edges agree. The first version of the
deck judged the move from the UP minus DN pulse area of the PFD, because
the PFD's own delays cancel between windows and an integral cannot fail as
an edge search can.

At the fast corner with no mismatch the pulse area gave 3.6 ps at 1.9 us
after closing and the run ended there, but the edges at the PFD inputs gave
5.19 ps, so the post script printed no spo_ps. The pulse widths follow the
phase less than exactly while the loop still moves, and the two measures
differed by 1.6 ps at the limit.

Fix: at each check the deck finds the rising crossings of refsq and fb in
both windows from the saved points with vector sums, as the post script
does, and needs 8 edges of each in both windows. The typical run then
printed the same move in the deck and in the post script (0.4565 ps).
