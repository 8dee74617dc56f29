# Acquire without a bound

Acquire was left only by a declared lock. Two mode changes around the typical plant showed what that costs (Design review, section Review of logic, model and corners, RV10). With DIV written from 16 to 31 in lock, the loop stayed in acquire for 40 us with vctrl at the rail, because the band picked for N = 16 cannot reach 992 MHz and the DIV write only changed the divider. With forced codes out of reach, acquire ran for as long as the run lasted. No flag was set in either case.

Fix: acquire is bounded to 256 reference cycles, over three times the slowest acquisition of the model rows at tt (71 cycles). A time-out starts a band search, and a second time-out after that search, or a time-out with force_codes set, ends in fail with cal_fail. A DIV write that changes n_code restarts the loop through settle and a search. The cases div_write_in_lock and forced_codes_out_of_reach of the logic bench cover both.
