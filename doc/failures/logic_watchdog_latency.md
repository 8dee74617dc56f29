# Reference watchdog one fdiv cycle late

The first watchdog counted five silent fdiv cycles after it had seen the last change of the reference count. In the reference_loss case of the logic bench (synthetic plant parameters of the plant tests, and a scratch set) ref_lost rose on the ninth fdiv edge after the last reference edge, against a limit of eight. In lock the fdiv edge lands within picoseconds of the reference edge, so the first fdiv edge after the last reference edge can still sample the old count. That costs one edge on top of the two of the synchroniser and the one that registers the change.

Fix: four silent cycles. ref_lost now rises on the seventh or eighth fdiv edge after the last reference edge (seven in the case). A false flag would need fdiv above four times the reference, that is a ring above 2 GHz at N = 16.
