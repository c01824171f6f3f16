.include inbuf.sp
.include dbl40.sp
.include dbl80.sp
.include pa.sp
.include bias.sp
.include tuned_pair.sp
.include balun.sp
.include xfmr20.sp
.include xfmr40.sp
.include xfmr80.sp
.include xfmr_out.sp

.subckt pamquad rf_in_p rf_in_n lo_out_p lo_out_n iref en_bias en_dbl en_pa
+ vdd_buf vdd_d40 vdd_d80 vdd_bias vdd25 vdd12 vss

* BIAS
Xbias iref en_bias en_dbl en_pa vdd_bias vdd12 vss ib_buf ib_d40 ib_d80 ib_pa bias

* INPUT BUFFER
Xbuf rf_in_p rf_in_n col20_p col20_n vdd_buf vss ib_buf inbuf
Xl20 col20_p col20_n vdd_buf sec20_p sec20_n vdd_d40 vss link20

* 20 TO 40 GHZ
Xd40 sec20_p sec20_n col40 vdd_d40 vss ib_d40 dbl40
Xl40 col40 vdd_d40 sec40_p sec40_n vdd_d80 vss link40

* 40 TO 80 GHZ
Xd80 sec40_p sec40_n col80 vdd_d80 vss ib_d80 dbl80

* POWER AMPLIFIER
Xstage col80 vdd_d80 sec80_p sec80_n col_p col_n lo_out_p lo_out_n vdd25 vss ib_pa pa_stage
.ends pamquad

* INTERSTAGE LINKS
* Each transformer with the tap network of its secondary, shared by the chain and the model's
* block runs.
.subckt link20 col20_p col20_n vdd_buf sec20_p sec20_n vdd_d40 vss
Xt20 col20_p col20_n vdd_buf sec20_p sec20_n tap20 xfmr20
XRt20 tap20 vdd_d40 vss rppd w=2u l=1u b=0 m=1 ; 160 ohm, damps the common mode of the follower bases
XCt20 tap20 vss vss cap_rfcmim w=26u l=26u wfeed=5u ; 1 pF
.ends link20

.subckt link40 col40 vdd_d40 sec40_p sec40_n vdd_d80 vss
Xt40 col40 vdd_d40 sec40_p sec40_n tap40 xfmr40
XRt40 tap40 vdd_d80 vss rppd w=2u l=1u b=0 m=1 ; 160 ohm, as XRt20
XCt40 tap40 vss vss cap_rfcmim w=20u l=20u wfeed=2u ; 600 fF
.ends link40

* PA STAGE
* xfmr80 with its tap network, the PA and xfmr_out. The stab and pa_cm benches instantiate this
* subcircuit too, so they see the chain's own networks around the PA.
.subckt pa_stage col80 vdd_d80 sec80_p sec80_n col_p col_n lo_out_p lo_out_n vdd25 vss ib_pa
Xt80 col80 vdd_d80 sec80_p sec80_n tap80 xfmr80
XRt80 tap80 vdd_d80 vss rppd w=1u l=7.45u b=0 m=1 ; 2 kOhm, base current lowers the PA bases as XRb lowers the cascode bases
XCt80 tap80 vss vss cap_rfcmim w=13u l=13u wfeed=2u ; 260 fF, self-resonant at 82 GHz
Xpa sec80_p sec80_n col_p col_n vdd25 vss ib_pa pa
Xto col_p col_n vdd25 lo_out_p lo_out_n vss xfmr_out
.ends pa_stage
