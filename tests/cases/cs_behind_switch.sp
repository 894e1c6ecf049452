* Known answer for the model bench's capacitance reads: Cs = 6 pF behind a
* 5 MOhm switch, with 50 fF from the node between them to ground, on
* each side. INP's Cs sits on XN, as in the network. The test puts the
* control lines of one read where the marker stands.
vinp    inp   0 dc 0 ac 0
vinn    inn   0 dc 0 ac 0
vxp     xp    0 dc 0 ac 0
vxn     xn    0 dc 0 ac 0
rsip    inp   ap 5meg
cap     ap    0  50f
csn     ap    xn 6p
rsin    inn   an 5meg
can     an    0  50f
csp     an    xp 6p

.control
READ
echo "cs_ff = $cs"
.endc
.end
