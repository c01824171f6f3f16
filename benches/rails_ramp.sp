* SUPPLIES, ONE A STAGE, RISING OVER THE FIRST 10 NS
Vbuf vdd_buf 0 pwl(0 0 10n {vdd})
Vd40 vdd_d40 0 pwl(0 0 10n {vdd})
Vd80 vdd_d80 0 pwl(0 0 10n {vdd})
Vbias vdd_bias 0 pwl(0 0 10n {vdd})
V25 vdd25 0 pwl(0 0 10n {vdd25})
V12 vdd12 0 pwl(0 0 10n {vdd12})

.include reference.sp
