# Reference-loss flag with an asynchronous set and reset

The first reference-loss synchroniser was a two-flop chain with an asynchronous reset from rst_n and an asynchronous set from the fdiv-domain flag, so that the flag could reach the pump enable with the reference stopped. Verilator accepted it, but Yosys (read_slang) stopped with "multiple asynchronous loads unsupported", and the kit's flops with both set and reset are a poor match for a synchroniser anyway.

Fix: the flag is synchronised by the same reset synchroniser as rst_n. Its asynchronous clear is rst_n AND NOT ref_lost (fdiv domain), and ref_lost in the reference domain is the inverse of its output. The flag therefore asserts without a reference edge and clears on the second reference edge after the fdiv domain sees the reference again. During reset ref_lost reads 1, which is harmless because the pump and the detector are off then.
