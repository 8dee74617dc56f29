[cases.ss.cold_start_n16]
reason = "a module on a plant that the bench does not run it on"
