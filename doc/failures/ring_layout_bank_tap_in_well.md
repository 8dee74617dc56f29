# Bank tap rows inside the core well, and a bias bar too close to the starve sources

Two DRC errors of the first clean-up pass came from spacing that the script had assumed rather than computed.

- The p-tap under the vss line of the lowest bank row sat inside the core's n-well, which had been drawn 0.5 um above the vdd rail while the row positions assumed 0.3 um (Magic diff/tap.11, KLayout difftap.3 and nsdm.2). The well now ends 0.4 um above the rail, enough to enclose the rail's n-tap by 0.18 um, and the bank starts from that edge.
- The starve nfet (L 0.3) has gate contact pads 0.32 um tall, and the istarve_n bar drawn 0.3 um tall through their centres came within 0.12 um of the source and drain strips below (met1.2, 216 markers). The bar is now 0.23 um tall and sits 0.045 um above the contact centres.
