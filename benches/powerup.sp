Pamquad power-up without the logic rail, then with it, sequencer in reset, RF off, 500 ns
.include ../circuits/pamquad.sp
.include ../build/flow/pamquad_seq.sp

* RF OFF, SOURCE AND LOAD IN PLACE
Rsrc_p rf_in_p 0 50
Rsrc_n rf_in_n 0 50
Rload lo_out_p lo_out_n 100

* SUPPLIES
* The 1.5 V and 2.5 V rails rise over the first 10 ns and vdd12 stays at 0 V until 250 ns.
Vbuf vdd_buf 0 pwl(0 0 10n {vdd})
Vd40 vdd_d40 0 pwl(0 0 10n {vdd})
Vd80 vdd_d80 0 pwl(0 0 10n {vdd})
Vbias vdd_bias 0 pwl(0 0 10n {vdd})
V25 vdd25 0 pwl(0 0 10n {vdd25})
V12 vdd12 0 pwl(0 0 250n 0 260n {vdd12})
.include reference.sp

* SEQUENCER
* The routed gate netlist on the logic rail, held in reset until 40 ns after the rail is up, as
* the chip's power-on reset would hold it. The clock starts after the reset and en stays low.
Vclk clk_src 0 pulse(0 {vdd12} 325n 100p 100p 4.9n 10n)
Rclk clk_src clk 50
Vrst rst_n 0 pwl(0 0 300n 0 300.1n {vdd12})
Ven en 0 0
Xseq clk en en_bias en_dbl en_pa ready rst_n vdd12 0 pamquad_seq
XCready ready 0 cparasitic c=5f

Xdut rf_in_p rf_in_n lo_out_p lo_out_n iref en_bias en_dbl en_pa
+ vdd_buf vdd_d40 vdd_d80 vdd_bias vdd25 vdd12 0 pamquad

* Every node is saved for the MOS stress figure, which reads the nets of each device from the deck.
.save all

.options method=gear reltol=1e-4 rshunt=1e15
.tran 0.1n 500n 0 1n

.control
run
let idd_buf = -i(vbuf)
let idd_d40 = -i(vd40)
let idd_d80 = -i(vd80)
let idd_bias = -i(vbias)
let idd_25 = -i(v25)
let idd_12 = -i(v12)
write powerup.raw
.endc
.end
