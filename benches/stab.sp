PA between xfmr80 and xfmr_out, S-parameters from 1 to 200 GHz
.include ../circuits/pamquad.sp

* SUPPLIES AND THE BANK
.include pa_bias.sp

* PA STAGE OF THE CHAIN, PORT 1 ON THE XFMR80 PRIMARY, PORT 2 ACROSS THE XFMR_OUT SECONDARY
V1 p vdd_d80 dc 0 ac 1 portnum 1 z0=100
Xstage p vdd_d80 in_p in_n out_p out_n s1 s2 vdd25 0 ib_pa pa_stage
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
