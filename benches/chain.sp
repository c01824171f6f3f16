Pamquad chain, 0 dBm at fin into 100 ohm differential
.include ../circuits/pamquad.sp
.param fin=19.625e9

* SOURCE, 0 DBM FROM 100 OHM DIFFERENTIAL
Vsrc_p src_p 0 dc 0 sin(0 0.4472 {fin})
Vsrc_n src_n 0 dc 0 sin(0 -0.4472 {fin})
Rsrc_p src_p rf_in_p 50
Rsrc_n src_n rf_in_n 50

* LOAD
Rload lo_out_p lo_out_n 100

* SUPPLIES
Vbuf vdd_buf 0 {vdd}
Vd40 vdd_d40 0 {vdd}
Vd80 vdd_d80 0 {vdd}
Vbias vdd_bias 0 {vdd}
V25 vdd25 0 {vdd25}
V12 vdd12 0 {vdd12}

* REFERENCE, 100 UA FROM A PMOS MIRROR ON ITS OWN RAIL
Vref vdd_ref 0 {vdd}
Iref ref_gate 0 100u
XMr1 ref_gate ref_gate vdd_ref vdd_ref sg13_lv_pmos w=8u l=0.5u ng=2 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMr2 iref ref_gate vdd_ref vdd_ref sg13_lv_pmos w=8u l=0.5u ng=2 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* ENABLES HELD HIGH
Ren1 en_bias vdd12 1k
Ren2 en_dbl vdd12 1k
Ren3 en_pa vdd12 1k

Xdut rf_in_p rf_in_n lo_out_p lo_out_n iref en_bias en_dbl en_pa
+ vdd_buf vdd_d40 vdd_d80 vdd_bias vdd25 vdd12 0 pamquad

.options method=gear reltol=1e-4
.tran 0.2p 3n

.control
run
set wr_vecnames
set wr_singlescale
let out = v(lo_out_p) - v(lo_out_n)
let pwr_buf = -v(vdd_buf) * i(vbuf)
let pwr_d40 = -v(vdd_d40) * i(vd40)
let pwr_d80 = -v(vdd_d80) * i(vd80)
let pwr_bias = -v(vdd_bias) * i(vbias)
let pwr_25 = -v(vdd25) * i(v25)
let pwr_12 = -v(vdd12) * i(v12)
* device stress, one vce and one vbc a transistor
let vce_buf1 = v(xdut.col20_p) - v(xdut.xbuf.tail)
let vce_buf2 = v(xdut.col20_n) - v(xdut.xbuf.tail)
let vbc_buf1 = v(xdut.xbuf.base_p) - v(xdut.col20_p)
let vbc_buf2 = v(xdut.xbuf.base_n) - v(xdut.col20_n)
let vce_d40f1 = v(vdd_d40) - v(xdut.xd40.emit_p)
let vce_d40f2 = v(vdd_d40) - v(xdut.xd40.emit_n)
let vbc_d40f1 = v(xdut.sec20_p) - v(vdd_d40)
let vbc_d40f2 = v(xdut.sec20_n) - v(vdd_d40)
let vce_d40p = v(xdut.col40) - v(xdut.xd40.common)
let vbc_d40p1 = v(xdut.xd40.base_p) - v(xdut.col40)
let vbc_d40p2 = v(xdut.xd40.base_n) - v(xdut.col40)
wrdata chain.dat out pwr_buf pwr_d40 pwr_d80 pwr_bias pwr_25 pwr_12
+ vce_buf1 vce_buf2 vbc_buf1 vbc_buf2 vce_d40f1 vce_d40f2 vbc_d40f1 vbc_d40f2
+ vce_d40p vbc_d40p1 vbc_d40p2
.endc
.end
