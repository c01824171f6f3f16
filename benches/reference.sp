* REFERENCE
.param iref=100u
* A cascoded PMOS source on the bias rail, as the port table asks, so the bias rail counts its
* output stack. The ideal sink and its diode leg stand for the reference generator outside the IP.
* The cascode keeps the output exact while the pin moves between 0.85 and 1.05 V over the corners.
Vref_bias vdd_ref_bias 0 {vdd}
Iref ref_cas 0 {iref}
Rref_shift ref_gate ref_cas 2k
XMr1 ref_x ref_gate vdd_ref_bias vdd_ref_bias sg13_lv_pmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
XMr3 ref_gate ref_cas ref_x vdd_ref_bias sg13_lv_pmos w=128u l=0.5u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
XMr2 iref_x ref_gate vdd_bias vdd_bias sg13_lv_pmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
XMr4 iref ref_cas iref_x vdd_bias sg13_lv_pmos w=128u l=0.5u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
XCpin iref 0 cparasitic c=50f
