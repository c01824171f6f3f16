Pamquad power-down, sequencer idle with en low and its clock running, RF off, 300 ns
.include ../circuits/pamquad.sp
.include ../build/flow/pamquad_seq.sp

* RF OFF, SOURCE AND LOAD IN PLACE
Rsrc_p rf_in_p 0 50
Rsrc_n rf_in_n 0 50
Rload lo_out_p lo_out_n 100

* SUPPLIES
* From rails at zero the cold operating point converges in gmin steps. With the rails held up,
* the HBTs at zero current at -40 C stop every operating-point method.
.include rails_ramp.sp

* SEQUENCER
* The routed gate netlist on the logic rail. en stays low, so the clock gate
* stays closed and the enables low while the clock runs at its pin. The clock
* starts 25 ns ahead of the quiet window, because every edge costs run time.
Vclk clk_src 0 pulse(0 {vdd12} 175n 100p 100p 4.9n 10n)
Rclk clk_src clk 50
Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd12})
Ven en 0 0
Xseq clk en en_bias en_dbl en_pa ready rst_n vdd12 0 pamquad_seq
XCready ready 0 cparasitic c=5f

Xdut rf_in_p rf_in_n lo_out_p lo_out_n iref en_bias en_dbl en_pa
+ vdd_buf vdd_d40 vdd_d80 vdd_bias vdd25 vdd12 0 pamquad

.include stress.sp
* Every node is saved for the MOS stress figure, which reads the nets of each device from the deck.
.save all

.options method=gear reltol=1e-4 rshunt=1e15
* Steps may grow to 1 ns between clock edges. The current is averaged over time.
.tran 0.1n 300n 0 1n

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
