rc_divider: thermal noise of two resistors at a divider node; the noise tests run it into a temporary folder
vin in 0 dc 0 ac 1
r1 in out 1k
r2 out 0 2k
c1 out 0 1p
.control
set filetype=ascii
noise v(out) vin dec 1 1k 100k 1
setplot noise1
write rc_divider.raw
.endc
.end
