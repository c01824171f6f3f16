* SUPPLIES, ONE A STAGE
Vbuf vdd_buf 0 {vdd}
Vd40 vdd_d40 0 {vdd}
Vd80 vdd_d80 0 {vdd}
Vbias vdd_bias 0 {vdd}
V25 vdd25 0 {vdd25}
V12 vdd12 0 {vdd12}

* REFERENCE
* A PMOS source on the bias rail, as the port table asks, so the bias rail counts its output
* device. Its gate bias stands for the reference generator outside the IP.
Vref_bias vdd_ref_bias 0 {vdd}
Iref ref_gate 0 100u
XMr1 ref_gate ref_gate vdd_ref_bias vdd_ref_bias sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMr2 iref ref_gate vdd_bias vdd_bias sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCpin iref 0 cparasitic c=50f
