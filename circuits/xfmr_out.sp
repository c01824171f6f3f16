.subckt xfmr_out p1 p2 pct s1 s2 sct
.param fl=68g fh=90g
.param k={(fh*fh-fl*fl)/(fh*fh+fl*fl)}

* 36 to 49 ohm a side at the collectors at both band edges and cap corners, PA 2f traps counted in cp
* The primary is tuned above the band centre, so the slow corner keeps 81 GHz.
X1 p1 p2 pct s1 s2 sct tuned_pair f0={fl*sqrt(1+k)} k={k} q=15 l1=50p l2=90p cp=74f cs=0
.ends xfmr_out
