Pamquad model block run, stage currents after the enables in the sequencer's order, RF off
Rsrc_p rf_in_p 0 50
Rsrc_n rf_in_n 0 50
Rload lo_out_p lo_out_n 100

* ENABLES, ONE CLOCK APART
Ven_bias en_bias 0 pwl(0 0 20n 0 20.1n {vdd12})
Ven_dbl en_dbl 0 pwl(0 0 30n 0 30.1n {vdd12})
Ven_pa en_pa 0 pwl(0 0 40n 0 40.1n {vdd12})

Xdut rf_in_p rf_in_n lo_out_p lo_out_n iref en_bias en_dbl en_pa
+ vdd_buf vdd_d40 vdd_d80 vdd_bias vdd25 vdd12 0 pamquad

.save en_bias en_dbl en_pa i(vbuf) i(vd40) i(vd80) i(v25)
.options method=gear reltol=1e-4 rshunt=1e15

.control
set wr_vecnames
set wr_singlescale
tran 0.05n 100n
let i_buf = -i(vbuf)
let i_d40 = -i(vd40)
let i_d80 = -i(vd80)
let i_pa = -i(v25)
wrdata wake.dat en_bias en_dbl en_pa i_buf i_d40 i_d80 i_pa
.endc
.end
