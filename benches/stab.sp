PA between xfmr80 and xfmr_out, S-parameters from 1 to 200 GHz

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vcc vcc 0 {vdd25}
Iib 0 ib 100u

* INPUT BALUN, PORT 1 ON THE PRIMARY
V1 p vdd dc 0 ac 1 portnum 1 z0=100
X80 p vdd in_p in_n sct xfmr80
XRs vdd sct 0 rppd w=2u l=2.05u b=0 m=1
XCs sct 0 0 cap_rfcmim w=13u l=13u wfeed=2u

* DEVICE AND OUTPUT TRANSFORMER, PORT 2 ACROSS THE SECONDARY
Xpa in_p in_n out_p out_n vcc 0 ib pa
Xo out_p out_n vcc s1 s2 0 xfmr_out
V2 s1 s2 dc 0 ac 0 portnum 2 z0=100

.control
sp lin 399 1e9 200e9
set wr_vecnames
set wr_singlescale
let s11_re = real(S_1_1)
let s11_im = imag(S_1_1)
let s12_re = real(S_1_2)
let s12_im = imag(S_1_2)
let s21_re = real(S_2_1)
let s21_im = imag(S_2_1)
let s22_re = real(S_2_2)
let s22_im = imag(S_2_2)
wrdata stab.dat s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im
.endc
.end
