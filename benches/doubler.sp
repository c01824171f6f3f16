dbl80 in the chain, driven through the front end from 0 dBm at fin and loaded by the PA stage
.include ../circuits/pamquad.sp
.param fin=19.625e9
.csparam fin={fin}

* SOURCE, 0 DBM FROM 100 OHM DIFFERENTIAL
Vsrc_p src_p 0 dc 0 sin(0 0.4472 {fin})
Vsrc_n src_n 0 dc 0 sin(0 -0.4472 {fin})
Rsrc_p src_p rf_in_p 50
Rsrc_n src_n rf_in_n 50

* LOAD
Rload lo_out_p lo_out_n 100

.include rails.sp

* ENABLES HELD HIGH
Ren1 en_bias vdd12 1k
Ren2 en_dbl vdd12 1k
Ren3 en_pa vdd12 1k

Xdut rf_in_p rf_in_n lo_out_p lo_out_n iref en_bias en_dbl en_pa
+ vdd_buf vdd_d40 vdd_d80 vdd_bias vdd25 vdd12 0 pamquad

* PROBES
* Inside dbl80 only the nets that its layout labels, and the push-push collector currents.
.include stress.sp
.save xdut.sec40_p xdut.sec40_n xdut.xd80.pb_p xdut.xd80.pb_n xdut.col80 xdut.sec80_p xdut.sec80_n
.save lo_out_p lo_out_n i(vd80)
.save @q.xdut.xd80.xq3.qnpn13g2[ic] @q.xdut.xd80.xq4.qnpn13g2[ic]

.options method=gear reltol=1e-4 klu rshunt=1e13
.tran 0.2p 3n 0 0.2p

.control
run
set wr_vecnames
set wr_singlescale
let fin_hz = 0*time + fin
let in_p = v(xdut.sec40_p)
let in_n = v(xdut.sec40_n)
let pb_p = v(xdut.xd80.pb_p)
let pb_n = v(xdut.xd80.pb_n)
let pa_p = v(xdut.sec80_p)
let pa_n = v(xdut.sec80_n)
let v_col = v(xdut.col80)
let ic_core = @q.xdut.xd80.xq3.qnpn13g2[ic] + @q.xdut.xd80.xq4.qnpn13g2[ic]
let out = v(lo_out_p) - v(lo_out_n)
let idd = -i(vd80)
wrdata doubler.dat all
.endc
.end
