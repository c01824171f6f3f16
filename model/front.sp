Pamquad model block run, inbuf and dbl40 at five drive levels, loaded by dbl80
.param fin=19.625e9
.csparam fin={fin}

* SOURCE, 100 OHM DIFFERENTIAL
* Level 1 is 0 dBm. Levels 0.6, 0.5 and 0.3 follow in falling steps, and 1.5 comes last. Each is
* held long enough for the links and the bias feeds to settle.
Bemf_p emf_p 0 V = pwl(time, 0, 1, 1.6e-9, 1, 1.62e-9, 0.6, 2.2e-9, 0.6, 2.22e-9, 0.5, 2.8e-9, 0.5,
+ 2.82e-9, 0.3, 3.4e-9, 0.3, 3.42e-9, 1.5, 4.0e-9, 1.5) * 0.4472 * sin(6.283185307 * {fin} * time)
Bemf_n emf_n 0 V = -v(emf_p)
Vac_p emf_p drv_p dc 0 ac 0.5
Vac_n emf_n drv_n dc 0 ac 0.5 180
Rsrc_p drv_p rf_in_p 50
Rsrc_n drv_n rf_in_n 50

* ENABLES, PA BRANCH OFF
Ren1 en_bias vdd12 1k
Ren2 en_dbl vdd12 1k
Ren3 en_pa 0 1k

* BLOCKS
Xbias iref en_bias en_dbl en_pa vdd_bias vdd12 0 ib_buf ib_d40 ib_d80 ib_pa bias
Xbuf rf_in_p rf_in_n col20_p col20_n vdd_buf 0 ib_buf inbuf
Xl20 col20_p col20_n vdd_buf sec20_p sec20_n vdd_d40 0 link20
Xd40 sec20_p sec20_n col40 vdd_d40 0 ib_d40 dbl40
Xl40 col40 vdd_d40 sec40_p sec40_n vdd_d80 0 link40
Xd80 sec40_p sec40_n col80 vdd_d80 0 ib_d80 dbl80

* DBL80 LOAD
* xfmr80 into about the real part of the PA bases, since dbl80 is here only as the load of xfmr40.
Xt80 col80 vdd_d80 sec80_p sec80_n vdd_d80 xfmr80
XRl80 sec80_p sec80_n 0 rppd w=3u l=1u b=0 m=1

* RESPONSE OF XFMR40, CURRENT INTO ITS PRIMARY
Iac40 vdd_d40 col40 dc 0 ac 0

.save emf_p emf_n sec20_p sec20_n sec40_p sec40_n col40 vdd_d40
.options method=gear reltol=1e-4 klu rshunt=1e13

.control
set wr_vecnames
set wr_singlescale
ac lin 9 17.5g 21.5g
let h_buf = mag(v(sec20_p) - v(sec20_n))
wrdata front_buf.dat h_buf
alter @vac_p[acmag] = 0
alter @vac_n[acmag] = 0
alter @iac40[acmag] = 1
ac lin 9 35g 43g
let h_d40 = mag(v(sec40_p) - v(sec40_n))
wrdata front_d40.dat h_d40
tran 0.2p 4.0n 0 0.2p
let fin_hz = 0*time + fin
let emf = v(emf_p) - v(emf_n)
let in_d40 = v(sec20_p) - v(sec20_n)
let in_d80 = v(sec40_p) - v(sec40_n)
let col40 = v(col40) - v(vdd_d40)
wrdata front.dat fin_hz emf in_d40 in_d80 col40
.endc
.end
