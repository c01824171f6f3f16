Pamquad chain, 0 dBm at fin into 100 ohm differential
.include ../circuits/pamquad.sp
.include chain_setup.sp
.end
