PA common-mode kick into the bases, no drive, ringing at the collectors
.include ../circuits/pamquad.sp

* SUPPLIES AND THE BANK
.include pa_bias.sp

* PA STAGE OF THE CHAIN, UNDRIVEN
Cdrv p 0 20f
Xstage p vdd_d80 in_p in_n out_p out_n s1 s2 vdd25 0 ib_pa pa_stage
Rl s1 s2 100

* KICK
* The same charge into both bases excites the common mode alone, which the
* two-port of the stab bench cannot see.
Ikp 0 in_p dc 0 pulse(0 2m 20p 2p 2p 2p)
Ikn 0 in_n dc 0 pulse(0 2m 20p 2p 2p 2p)

.save out_p out_n
.options method=gear reltol=1e-4 rshunt=1e15
.tran 0.1p 400p 0 0.2p

.control
run
set wr_vecnames
set wr_singlescale
let cm = (v(out_p) + v(out_n))/2
wrdata pa_cm.dat cm
.endc
.end
