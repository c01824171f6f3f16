.include balun.sp

.subckt xfmr80 p pg s1 s2 sct
.param fl=68g fh=90g
.param k={(fh*fh-fl*fl)/(fh*fh+fl*fl)}

* about 70 ohm at the collectors, PA bases about 110 ohm a side
* Both windings are tuned above the band centre, so the slow corner keeps 81 GHz.
X1 p pg s1 s2 sct balun f0={fl*sqrt(1+k)} k={k} q=15 l1=40p l2=120p cp=34f cs=26f
.ends xfmr80
