Bias bank with stand-in stage loads and the sequencer in d_cosim
.param vdd=1.5 vdd12=1.2
.options method=gear reltol=1e-4

* RAILS
Vbank vdd_bias 0 {vdd}
Vlogic vdd12 0 {vdd12}
Vrefgen vdd_refgen 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vd40 vdd_d40 0 {vdd}
Vd80 vdd_d80 0 {vdd}
Vpa vdd_pa 0 {vdd}

* REFERENCE SOURCE
* Only the output device sits on the bank rail, so it counts in power-down.
* The diode leg stands for the reference generator outside the IP and is fed
* a fixed 100 uA, so the branch currents do not move with the corner.
Iref_gen ref_bias 0 100u
XMPR1 ref_bias ref_bias vdd_refgen vdd_refgen sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPR2 iref ref_bias vdd_bias vdd_bias sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCpin iref 0 cparasitic c=50f

* SEQUENCER
Vclk clk 0 pulse(0 {vdd12} 5n 100p 100p 4.9n 10n)
Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd12})
Ven en 0 pwl(0 0 102n 0 102.1n {vdd12} 402n {vdd12} 402.1n 0)
Ain [clk rst_n en] [clk_d rst_n_d en_d] to_logic
.model to_logic adc_bridge in_low={vdd12/2} in_high={vdd12/2} rise_delay=10p fall_delay=10p
Aseq [clk_d rst_n_d en_d] [en_bias_d en_dbl_d en_pa_d ready_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/pamquad_seq.vvp"]
Aout [en_bias_d en_dbl_d en_pa_d ready_d] [en_bias en_dbl en_pa ready] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd12} t_rise=100p t_fall=100p
XCready ready 0 cparasitic c=5f

* BANK
Xbank iref en_bias en_dbl en_pa vdd_bias vdd12 0 ib_buf_sense ib_d40_sense ib_d80_sense ib_pa_sense bias
Vsense_buf ib_buf_sense ib_buf 0
Vsense_d40 ib_d40_sense ib_d40 0
Vsense_d80 ib_d80_sense ib_d80 0
Vsense_pa ib_pa_sense ib_pa 0
XCw1 ib_buf 0 cparasitic c=20f
XCw2 ib_d40 0 cparasitic c=20f
XCw3 ib_d80 0 cparasitic c=20f
XCw4 ib_pa 0 cparasitic c=20f

* STAND-IN LOADS
* Each is a block's diode stack and one generator stack, ratio 40, 50, 70 and 80.
* The generators are drawn in the diode's own 2 um fingers. Wider fingers raise the
* stage current by about a quarter at the same ratio.
XMD1 ib_buf ib_buf buf_mid 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF1 buf_mid ib_buf 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMG1 buf_out ib_buf buf_gen 0 sg13_lv_nmos w=80u l=0.13u ng=40 as=13.6p ad=13.6p ps=93.6u pd=93.6u
XMH1 buf_gen ib_buf 0 0 sg13_lv_nmos w=80u l=0.13u ng=40 as=13.6p ad=13.6p ps=93.6u pd=93.6u
XRL1 vdd_buf buf_out 0 rppd w=10u l=5.5u b=0 m=1

XMD2 ib_d40 ib_d40 d40_mid 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF2 d40_mid ib_d40 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMG2 d40_out ib_d40 d40_gen 0 sg13_lv_nmos w=100u l=0.13u ng=50 as=17p ad=17p ps=117u pd=117u
XMH2 d40_gen ib_d40 0 0 sg13_lv_nmos w=100u l=0.13u ng=50 as=17p ad=17p ps=117u pd=117u
XRL2 vdd_d40 d40_out 0 rppd w=10u l=4.4u b=0 m=1

XMD3 ib_d80 ib_d80 d80_mid 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF3 d80_mid ib_d80 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMG3 d80_out ib_d80 d80_gen 0 sg13_lv_nmos w=140u l=0.13u ng=70 as=23.8p ad=23.8p ps=163.8u pd=163.8u
XMH3 d80_gen ib_d80 0 0 sg13_lv_nmos w=140u l=0.13u ng=70 as=23.8p ad=23.8p ps=163.8u pd=163.8u
XRL3 vdd_d80 d80_out 0 rppd w=10u l=3u b=0 m=1

XMD4 ib_pa ib_pa pa_mid 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF4 pa_mid ib_pa 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMG4 pa_out ib_pa pa_gen 0 sg13_lv_nmos w=160u l=0.13u ng=80 as=27.2p ad=27.2p ps=187.2u pd=187.2u
XMH4 pa_gen ib_pa 0 0 sg13_lv_nmos w=160u l=0.13u ng=80 as=27.2p ad=27.2p ps=187.2u pd=187.2u
XRL4 vdd_pa pa_out 0 rppd w=10u l=2.6u b=0 m=1

.control
save v(en) v(en_bias) v(en_dbl) v(en_pa) v(ready) v(iref) i(vbank) i(vlogic) i(vbuf) i(vd40) i(vd80) i(vpa) i(vsense_buf) i(vsense_d40) i(vsense_d80) i(vsense_pa)
tran 0.1n 900n

* ENABLE EDGES
meas tran t_en when v(en)=0.5 rise=1
meas tran t_bias when v(en_bias)=0.5 rise=1
meas tran t_dbl when v(en_dbl)=0.5 rise=1
meas tran t_pa when v(en_pa)=0.5 rise=1
meas tran t_ready when v(ready)=0.5 rise=1
let buf_at = t_bias + 100n
let dbl_at = t_dbl + 100n
let pa_at = t_pa + 100n

* SETTLING
* Stage currents are taken from the load rails and branch currents from the sense
* sources, each 100 ns after its own enable and against its value just before en falls.
meas tran stage_buf_end avg i(vbuf) from=380n to=400n
meas tran stage_d40_end avg i(vd40) from=380n to=400n
meas tran stage_d80_end avg i(vd80) from=380n to=400n
meas tran stage_pa_end avg i(vpa) from=380n to=400n
meas tran branch_buf_end avg i(vsense_buf) from=380n to=400n
meas tran branch_d40_end avg i(vsense_d40) from=380n to=400n
meas tran branch_d80_end avg i(vsense_d80) from=380n to=400n
meas tran branch_pa_end avg i(vsense_pa) from=380n to=400n
meas tran stage_buf_late find i(vbuf) at=$&buf_at
meas tran stage_d40_late find i(vd40) at=$&dbl_at
meas tran stage_d80_late find i(vd80) at=$&dbl_at
meas tran stage_pa_late find i(vpa) at=$&pa_at
meas tran branch_buf_late find i(vsense_buf) at=$&buf_at
meas tran branch_d40_late find i(vsense_d40) at=$&dbl_at
meas tran branch_d80_late find i(vsense_d80) at=$&dbl_at
meas tran branch_pa_late find i(vsense_pa) at=$&pa_at
let stage_error = max(max(abs(stage_buf_late / stage_buf_end - 1), abs(stage_d40_late / stage_d40_end - 1)), max(abs(stage_d80_late / stage_d80_end - 1), abs(stage_pa_late / stage_pa_end - 1)))
let branch_error = max(max(abs(branch_buf_late / branch_buf_end - 1), abs(branch_d40_late / branch_d40_end - 1)), max(abs(branch_d80_late / branch_d80_end - 1), abs(branch_pa_late / branch_pa_end - 1)))
let settle_pct = 100 * max(stage_error, branch_error)

* WAKE-UP TIME
* First entry into the 5% band, which the model takes for dead time plus settling.
let buf_band = 0.95 * stage_buf_end
let d40_band = 0.95 * stage_d40_end
let d80_band = 0.95 * stage_d80_end
let pa_band = 0.95 * stage_pa_end
meas tran t_buf_band when i(vbuf)=$&buf_band fall=1
meas tran t_d40_band when i(vd40)=$&d40_band fall=1
meas tran t_d80_band when i(vd80)=$&d80_band fall=1
meas tran t_pa_band when i(vpa)=$&pa_band fall=1
let wake_ns = 1e9 * max(max(t_buf_band - t_bias, t_d40_band - t_dbl), max(t_d80_band - t_dbl, t_pa_band - t_pa))

* POWER-DOWN
meas tran bank_pd avg i(vbank) from=800n to=900n
meas tran logic_pd avg i(vlogic) from=800n to=900n
meas tran buf_pd avg i(vbuf) from=800n to=900n
meas tran d40_pd avg i(vd40) from=800n to=900n
meas tran d80_pd avg i(vd80) from=800n to=900n
meas tran pa_pd avg i(vpa) from=800n to=900n
meas tran viref_v avg v(iref) from=800n to=900n
let idd_ua = -1e6 * (bank_pd + logic_pd)
let bank_ua = -1e6 * bank_pd
let logic_ua = -1e6 * logic_pd
let loads_ua = -1e6 * (buf_pd + d40_pd + d80_pd + pa_pd)

* FIGURES
let ready_ns = 1e9 * (t_ready - t_en)
let ib_buf_ua = 1e6 * branch_buf_end
let ib_d40_ua = 1e6 * branch_d40_end
let ib_d80_ua = 1e6 * branch_d80_end
let ib_pa_ua = 1e6 * branch_pa_end
let i_buf_ma = -1e3 * stage_buf_end
let i_d40_ma = -1e3 * stage_d40_end
let i_d80_ma = -1e3 * stage_d80_end
let i_pa_ma = -1e3 * stage_pa_end
print settle_pct wake_ns idd_ua bank_ua logic_ua loads_ua viref_v ready_ns
print ib_buf_ua ib_d40_ua ib_d80_ua ib_pa_ua i_buf_ma i_d40_ma i_d80_ma i_pa_ma
.endc
.end
