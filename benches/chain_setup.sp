.param fin=19.625e9
.csparam fin={fin}

* SOURCE, 0 DBM FROM 100 OHM DIFFERENTIAL
.param pin_dbm=0
Vsrc_p src_p 0 dc 0 sin(0 {0.4472*pwr(10, pin_dbm/20)} {fin})
Vsrc_n src_n 0 dc 0 sin(0 {-0.4472*pwr(10, pin_dbm/20)} {fin})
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

.include stress.sp
.save lo_out_p lo_out_n vdd_buf vdd_d40 vdd_d80 vdd_bias vdd25 vdd12
.save i(vbuf) i(vd40) i(vd80) i(vbias) i(v25) i(v12)

* With KLU alone the operating point stopped on a NaN in the HBT temperature limiter at some corners,
* samples and faults. A 10 TOhm shunt on every node, 0.15 pA at the rail, converged in every deck of
* the sign-off, the yield sets, the crossings and the planted faults. The default solver also does,
* at 20 to 80% more run time.
.options method=gear reltol=1e-4 klu rshunt=1e13
.tran 0.2p 3n 0 0.2p

.control
run
set wr_vecnames
set wr_singlescale
let fin_hz = 0*time + fin
let out = v(lo_out_p) - v(lo_out_n)
let pwr_buf = -v(vdd_buf) * i(vbuf)
let pwr_d40 = -v(vdd_d40) * i(vd40)
let pwr_d80 = -v(vdd_d80) * i(vd80)
let pwr_bias = -v(vdd_bias) * i(vbias)
let pwr_25 = -v(vdd25) * i(v25)
let pwr_12 = -v(vdd12) * i(v12)
wrdata chain.dat all
.endc
