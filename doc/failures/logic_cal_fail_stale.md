# cal_fail left set after a restart

cal_fail was cleared only at the start of a band search. After a failed search a new enable with force_codes set skips the search, so cal_fail stayed set and STATUS showed locked and cal_fail together once the forced codes locked (Design review, section Review of logic, model and corners, RV10).

Fix: cal_fail is set on entry to fail and cleared by every way out of fail except a disable, and by a new enable. It can still be read while the IP is disabled. The cal_fail_on_enable case checks that locked and cal_fail are never high together, reading cal_fail inside the logic on every cycle.
