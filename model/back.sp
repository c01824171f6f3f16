Pamquad model block run, dbl80 and PA driven at the xfmr40 primary at five levels
.param fin=19.625e9
.csparam fin={fin}

* DRIVE, FIVE LEVELS AT THE XFMR40 PRIMARY
* 0.33, 0.50, 0.42, 0.25 and 0.15 V of 2 fin through a low impedance span the dbl40 collector
* swing of every corner from 0.3 to 1.5 times the 0 dBm drive. A 1% tone at fin stands
* for the input frequency that leaks through dbl40, so the runs give its transfer to the output.
* dbl80 and the PA follow a step of drive within 0.1 ns, so the levels after the first are
* shorter than in the front run.
Bdrv drv vdd_d40 V = pwl(time, 0, 0.33, 1.6e-9, 0.33, 1.62e-9, 0.50, 2.0e-9, 0.50, 2.02e-9, 0.42, 2.4e-9, 0.42,
+ 2.42e-9, 0.25, 2.8e-9, 0.25, 2.82e-9, 0.15, 3.2e-9, 0.15)
+ * (cos(12.56637061 * {fin} * time) + 0.01 * cos(6.283185307 * {fin} * time))
Rdrv drv col40 5

* ENABLES
Ren1 en_bias vdd12 1k
Ren2 en_dbl vdd12 1k
Ren3 en_pa vdd12 1k

* BLOCKS
* The inbuf and dbl40 branches of the bank stay enabled with nothing on them, as the bank's
* reference needs en_bias.
Xbias iref en_bias en_dbl en_pa vdd_bias vdd12 0 ib_buf ib_d40 ib_d80 ib_pa bias
Xl40 col40 vdd_d40 sec40_p sec40_n vdd_d80 0 link40
Xd80 sec40_p sec40_n col80 vdd_d80 0 ib_d80 dbl80
Xstage col80 vdd_d80 sec80_p sec80_n col_p col_n lo_out_p lo_out_n vdd25 0 ib_pa pa_stage
Rload lo_out_p lo_out_n 100

* RESPONSE OF XFMR80 AND THE PA, CURRENT INTO THE DBL80 COLLECTOR
Iac80 vdd_d80 col80 dc 0 ac 1

.save sec40_p sec40_n sec80_p sec80_n lo_out_p lo_out_n
.options method=gear reltol=1e-4 klu rshunt=1e13

.control
set wr_vecnames
set wr_singlescale
ac lin 9 70g 86g
let h_d80 = mag(v(sec80_p) - v(sec80_n))
let h_pa = mag(v(lo_out_p) - v(lo_out_n)) / h_d80
wrdata back_ac.dat h_d80 h_pa
tran 0.2p 3.2n 0 0.2p
let fin_hz = 0*time + fin
let in_d80 = v(sec40_p) - v(sec40_n)
let in_pa = v(sec80_p) - v(sec80_n)
let out = v(lo_out_p) - v(lo_out_n)
wrdata back.dat fin_hz in_d80 in_pa out
.endc
.end
