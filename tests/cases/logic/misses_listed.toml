[cold_start_n16]
reason = "band 11 picked where the plant's nearest is band 12"
