Pamquad chain at a set rsil sheet resistance, 0 dBm at fin into 100 ohm differential
.include ../circuits/pamquad.sp

* The sheet replaces the corner library's own. The corners move the rsil and rppd sheets together,
* so this is how the rsil share of the bank's copy reaches either end of its process spread.
.param rsh_rsil={rsil_sheet}

.include chain_setup.sp
.end
