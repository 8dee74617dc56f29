[research.tt.cold_start_n16]
reason = "a case of another module"
