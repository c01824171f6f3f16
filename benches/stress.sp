* INBUF
* VCE at the terminals from probes that drive nothing but their own nodes. VBC is the device's
* own, so it counts the drop of the collector current in rcx and rci.
Bvce_buf1 vce_buf1 0 V=v(xdut.col20_p)-v(xdut.xbuf.tail)
Bvce_buf2 vce_buf2 0 V=v(xdut.col20_n)-v(xdut.xbuf.tail)
.save vce_buf1 vce_buf2 @q.xdut.xbuf.xq1.qnpn13g2[vbc] @q.xdut.xbuf.xq2.qnpn13g2[vbc]

* DBL40
Bvce_d40f1 vce_d40f1 0 V=v(vdd_d40)-v(xdut.xd40.emit_p)
Bvce_d40f2 vce_d40f2 0 V=v(vdd_d40)-v(xdut.xd40.emit_n)
Bvce_d40p vce_d40p 0 V=v(xdut.col40)-v(xdut.xd40.common)
.save vce_d40f1 vce_d40f2 vce_d40p
.save @q.xdut.xd40.xqf1.qnpn13g2[vbc] @q.xdut.xd40.xqf2.qnpn13g2[vbc]
.save @q.xdut.xd40.xqp1.qnpn13g2[vbc] @q.xdut.xd40.xqp2.qnpn13g2[vbc]

* DBL80
Bvce_d80f1 vce_d80f1 0 V=v(vdd_d80)-v(xdut.xd80.ef_p)
Bvce_d80f2 vce_d80f2 0 V=v(vdd_d80)-v(xdut.xd80.ef_n)
Bvce_d80p vce_d80p 0 V=v(xdut.col80)-v(xdut.xd80.tail)
.save vce_d80f1 vce_d80f2 vce_d80p
.save @q.xdut.xd80.xq1.qnpn13g2[vbc] @q.xdut.xd80.xq2.qnpn13g2[vbc]
.save @q.xdut.xd80.xq3.qnpn13g2[vbc] @q.xdut.xd80.xq4.qnpn13g2[vbc]

* PA
Bvce_pa1 vce_pa1 0 V=v(xdut.xstage.xpa.x_p)-v(xdut.xstage.xpa.tail)
Bvce_pa2 vce_pa2 0 V=v(xdut.xstage.xpa.x_n)-v(xdut.xstage.xpa.tail)
Bvce_pa3 vce_pa3 0 V=v(xdut.col_p)-v(xdut.xstage.xpa.x_p)
Bvce_pa4 vce_pa4 0 V=v(xdut.col_n)-v(xdut.xstage.xpa.x_n)
.save vce_pa1 vce_pa2 vce_pa3 vce_pa4
.save @q.xdut.xstage.xpa.xq1.qnpn13g2[vbc] @q.xdut.xstage.xpa.xq2.qnpn13g2[vbc]
.save @q.xdut.xstage.xpa.xq3.qnpn13g2[vbc] @q.xdut.xstage.xpa.xq4.qnpn13g2[vbc]
