Pamquad wake-up, sequencer in d_cosim, RF off
.include ../circuits/pamquad.sp

* RF OFF, SOURCE AND LOAD IN PLACE
Rsrc_p rf_in_p 0 50
Rsrc_n rf_in_n 0 50
Rload lo_out_p lo_out_n 100

* SUPPLIES
* With the rails held up and every enable low, the HBTs sit at zero current, and the operating point
* failed at a crossing, and from rails at zero at slow_cold. So the run skips it (uic) and starts
* every node at zero with the rails, and the bank has 90 ns to settle off before en rises.
.include rails_ramp.sp

* SEQUENCER
Vclk clk 0 pulse(0 {vdd12} 5n 100p 100p 4.9n 10n)
Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd12})
Ven en 0 pwl(0 0 102n 0 102.1n {vdd12})
Ain [clk rst_n en] [clk_d rst_n_d en_d] to_logic
.model to_logic adc_bridge in_low={vdd12/2} in_high={vdd12/2} rise_delay=10p fall_delay=10p
Aseq [clk_d rst_n_d en_d] [en_bias_d en_dbl_d en_pa_d ready_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/pamquad_seq.vvp"]
Aout [en_bias_d en_dbl_d en_pa_d ready_d] [en_bias en_dbl en_pa ready] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd12} t_rise=100p t_fall=100p
XCready ready 0 cparasitic c=5f

Xdut rf_in_p rf_in_n lo_out_p lo_out_n iref en_bias en_dbl en_pa
+ vdd_buf vdd_d40 vdd_d80 vdd_bias vdd25 vdd12 0 pamquad

.include stress.sp
* Every node is saved for the MOS stress figure, which reads the nets of each device from the deck.
.save all

.options method=gear reltol=1e-4
* Steps may grow to 0.25 ns between the edges, which left every figure within 0.1% of the run at
* 0.05 ns in half the time.
.tran 0.05n 350n 0 0.25n uic

.control
run
let i_buf = -i(vbuf)
let i_d40 = -i(vd40)
let i_d80 = -i(vd80)
let i_pa = -i(v25)
write wake.raw
.endc
.end
