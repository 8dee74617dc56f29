# Cycle slip not seen in lock

In lock only the running difference of reference cycles and fdiv edges was watched, with one edge of slack for the synchroniser. A single missing or extra reference edge moves that difference by exactly one edge, so it stayed inside the slack. The detector meanwhile saw a whole period of phase error, and the loop swung by up to 17 % in frequency for 0.5 to 1 us while locked stayed high and no flag was set (Design review, section Review of logic, model and corners, RV10).

Fix: phase_ok low for 4 reference cycles in a row is a loss of lock. phase_ok never went low in lock in the model rows at tt, so the count only sets the delay. In the reference_edge_slip case locked fell 8 cycles after a missing edge and 6 after an extra one, lock_lost was set, and the loop relocked without a search.
