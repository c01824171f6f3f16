Pamquad chain at a set rsil sheet resistance, 0 dBm at fin into 100 ohm differential
.include ../circuits/pamquad.sp

* The sheet replaces the corner library's own, so the copy ratio of the bank can be taken to
* either end of its process spread, which the corners move both resistor types together.
.param rsh_rsil={rsil_sheet}

.include chain_setup.sp
.end
