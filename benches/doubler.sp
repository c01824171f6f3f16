dbl80 block bench, 40 GHz drive through xfmr40, load through xfmr80 on a PA base stand-in
.param fin=19.625e9
.csparam fin={fin}

* RAILS
Vd80 vdd_blk 0 {vdd}
Vpg vdd_pg 0 {vdd}
Vct vdd_ct 0 {vdd}
Vsrc vdd_src 0 {vdd}
Vpa vdd_pa 0 {vdd}
Vbank vdd_bank 0 {vdd}
Iib vdd_bank ib 100u

* DBL40 COLLECTOR STAND-IN
Isig p40 0 sin(0 2.5m {2*fin})
Cp40 p40 0 20f
Xin p40 vdd_src s1 s2 sct40 xfmr40
XRct vdd_ct sct40 0 rppd w=2u l=1u b=0 m=1
XCct sct40 0 0 cap_rfcmim w=20u l=20u wfeed=2u

* DEVICE UNDER TEST
Xdut s1 s2 col vdd_blk 0 ib dbl80
Vout col p80 0
Xout p80 vdd_pg pa1 pa2 vdd_pa xfmr80

* PA BASE STAND-IN
Rpa1 pa1 vdd_pa 110
Cpa1 pa1 vdd_pa 30f
Rpa2 pa2 vdd_pa 110
Cpa2 pa2 vdd_pa 30f

* STRESS
* VCE at the terminals from probes that drive nothing but their own nodes, VBC the devices' own.
Bvce_f1 vce_f1 0 V=v(vdd_blk)-v(xdut.ef_p)
Bvce_f2 vce_f2 0 V=v(vdd_blk)-v(xdut.ef_n)
Bvce_p vce_p 0 V=v(col)-v(xdut.tail)
.save vce_f1 vce_f2 vce_p
.save @q.xdut.xq1.qnpn13g2[vbc] @q.xdut.xq2.qnpn13g2[vbc] @q.xdut.xq3.qnpn13g2[vbc] @q.xdut.xq4.qnpn13g2[vbc]
.save s1 s2 pa1 pa2 xdut.pb_p xdut.pb_n i(vd80) i(vpg) i(vct) i(vout)

* The window of the last 16 input periods starts after 12 periods of settling.
.tran 0.1p {28/fin} 0 0.2p

.control
run
set wr_vecnames
set wr_singlescale
let fin_hz = 0*time + fin
let in_p = v(s1)
let in_n = v(s2)
let pb_p = v(xdut.pb_p)
let pb_n = v(xdut.pb_n)
let pa_p = v(pa1)
let pa_n = v(pa2)
* iout flows from xfmr80 into the collectors, so its mean is the core current.
let iout = -i(vout)
let idd = -(i(vd80) + i(vpg) + i(vct))
wrdata doubler.dat all
.endc
.end
