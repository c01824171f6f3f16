Pamquad model block run, dbl80 and PA driven at the xfmr40 primary with the measured dbl40 output
.param fin=19.625e9
.csparam fin={fin}

* DRIVE
* Bdrv replays the dbl40 collector voltage of the front run, level by level, through a low
* impedance, so the dbl80 bases see what they see behind dbl40.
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
.options method=gear reltol=1e-4 klu

.control
set wr_vecnames
set wr_singlescale
ac lin 9 70g 86g
let h_d80 = mag(v(sec80_p) - v(sec80_n))
let h_pa = mag(v(lo_out_p) - v(lo_out_n)) / h_d80
wrdata back_ac.dat h_d80 h_pa
tran 0.2p 2.8n 0 0.2p
let fin_hz = 0*time + fin
let in_d80 = v(sec40_p) - v(sec40_n)
let in_pa = v(sec80_p) - v(sec80_n)
let out = v(lo_out_p) - v(lo_out_n)
wrdata back.dat fin_hz in_d80 in_pa out
.endc
.end
