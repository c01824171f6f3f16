* SUPPLIES, ONE A STAGE
Vbuf vdd_buf 0 {vdd}
Vd40 vdd_d40 0 {vdd}
Vd80 vdd_d80 0 {vdd}
Vbias vdd_bias 0 {vdd}
V25 vdd25 0 {vdd25}
V12 vdd12 0 {vdd12}

.include reference.sp
