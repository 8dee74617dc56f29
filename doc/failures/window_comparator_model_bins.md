# window_comparator: devices in bins that fail the model check

An operating-point run of the comparator without ng_nomodcheck aborted with "Fatal: Dsub is negative" for the nfet second stage (W 5, L 0.5, nf 10). Individual tests showed the same failure for nfet and pfet at W 5.5, L 0.5, nfet at W 4 to 5, L 0.5, and pfet at W 4 and 5, L 2. The kit bins these devices by total width, and those bins carry a negative Dsub or Pclm. The project's benches set ng_nomodcheck, so the runs passed with these parameters silently in use.

We moved every such device out of those bins: loads of W 8.25 and second stages of W 7.5 at L 0.5, and the nfet bias feed cut to two units (W 2, L 1). Every device size in both cells now passes the parameter check at tt, ss, -40 C and ff, 125 C.
