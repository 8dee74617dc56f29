[cases.tt.cold_start_n31]
reason = "no such case in the module"
