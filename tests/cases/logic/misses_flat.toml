[cold_start_n16]
reason = "a table without its module and plant"
