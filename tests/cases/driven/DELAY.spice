* DELAY: X follows A, 120 ps late on a rising edge and 80 ps late on a falling one
.subckt DELAY A X VDD VSS
cpin A VSS 2f
ecopy near VSS A VSS 1
tshort near VSS short VSS z0=100 td=80p
rshort short VSS 100
tlong near VSS long VSS z0=100 td=120p
rlong long VSS 100
* a rising X waits for the later copy and a falling X follows the earlier one
bout X VSS v = min(v(short), v(long))
.ends
