* Device stress probes: one vce and one vbc node a transistor of the chain instance xdut.
* They drive nothing but their own nodes.

* INBUF
Bvce_buf1 vce_buf1 0 V=v(xdut.col20_p)-v(xdut.xbuf.tail)
Bvce_buf2 vce_buf2 0 V=v(xdut.col20_n)-v(xdut.xbuf.tail)
Bvbc_buf1 vbc_buf1 0 V=v(xdut.xbuf.base_p)-v(xdut.col20_p)
Bvbc_buf2 vbc_buf2 0 V=v(xdut.xbuf.base_n)-v(xdut.col20_n)

* DBL40
Bvce_d40f1 vce_d40f1 0 V=v(vdd_d40)-v(xdut.xd40.emit_p)
Bvce_d40f2 vce_d40f2 0 V=v(vdd_d40)-v(xdut.xd40.emit_n)
Bvbc_d40f1 vbc_d40f1 0 V=v(xdut.sec20_p)-v(vdd_d40)
Bvbc_d40f2 vbc_d40f2 0 V=v(xdut.sec20_n)-v(vdd_d40)
Bvce_d40p vce_d40p 0 V=v(xdut.col40)-v(xdut.xd40.common)
Bvbc_d40p1 vbc_d40p1 0 V=v(xdut.xd40.base_p)-v(xdut.col40)
Bvbc_d40p2 vbc_d40p2 0 V=v(xdut.xd40.base_n)-v(xdut.col40)

* DBL80
Bvce_d80f1 vce_d80f1 0 V=v(vdd_d80)-v(xdut.xd80.ef_p)
Bvce_d80f2 vce_d80f2 0 V=v(vdd_d80)-v(xdut.xd80.ef_n)
Bvbc_d80f1 vbc_d80f1 0 V=v(xdut.xd80.fb_p)-v(vdd_d80)
Bvbc_d80f2 vbc_d80f2 0 V=v(xdut.xd80.fb_n)-v(vdd_d80)
Bvce_d80p vce_d80p 0 V=v(xdut.col80)-v(xdut.xd80.tail)
Bvbc_d80p1 vbc_d80p1 0 V=v(xdut.xd80.pb_p)-v(xdut.col80)
Bvbc_d80p2 vbc_d80p2 0 V=v(xdut.xd80.pb_n)-v(xdut.col80)

.save vce_buf1 vce_buf2 vbc_buf1 vbc_buf2 vce_d40f1 vce_d40f2 vbc_d40f1 vbc_d40f2 vce_d40p vbc_d40p1 vbc_d40p2
.save vce_d80f1 vce_d80f2 vbc_d80f1 vbc_d80f2 vce_d80p vbc_d80p1 vbc_d80p2
