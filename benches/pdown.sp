Pamquad power-down, enables low, RF off, 300 ns
.include ../circuits/pamquad.sp

* RF OFF, SOURCE AND LOAD IN PLACE
Rsrc_p rf_in_p 0 50
Rsrc_n rf_in_n 0 50
Rload lo_out_p lo_out_n 100

.include rails.sp

* ENABLES HELD LOW
Ren1 en_bias 0 1k
Ren2 en_dbl 0 1k
Ren3 en_pa 0 1k

Xdut rf_in_p rf_in_n lo_out_p lo_out_n iref en_bias en_dbl en_pa
+ vdd_buf vdd_d40 vdd_d80 vdd_bias vdd25 vdd12 0 pamquad

.include stress.sp
* Every node is saved for the MOS stress figure, which reads the nets of each device from the deck.
.save all

.options method=gear reltol=1e-4
.tran 0.1n 300n

.control
run
let idd_buf = -i(vbuf)
let idd_d40 = -i(vd40)
let idd_d80 = -i(vd80)
let idd_bias = -i(vbias)
let idd_25 = -i(v25)
let idd_12 = -i(v12)
let v_iref = v(iref)
write pdown.raw
.endc
.end
