[cases.tt.cold_start_n16]
reason = " "
