# Relock on the same codes after a loss at the trim end

A range comparator asserted with the trim at its end was a loss of lock that returned to acquire with band and trim kept. The loop relocked on those codes within a microsecond, range_hi was still asserted, and lock was lost again. With the ring slowed by drift until the trim reached 127, locked rose 57 times in 30 us and no search followed (Design review, section Review of logic, model and corners, RV10).

Fix: a loss at the trim end starts a band search through settle, or goes to fail with cal_fail when force_codes is set. In the trim_end_search case the search moved the band from 8 to 4 with the trim back at 64, and locked rose once in the 30 us that followed.
