.include balun.sp

.subckt xfmr40 p pg s1 s2 sct
.param fl=34g fh=45g
.param k={(fh*fh-fl*fl)/(fh*fh+fl*fl)}

* step-up balun, about 80 ohm at the collectors
X1 p pg s1 s2 sct balun f0={fl*sqrt(1+k)} k={k} q=15 l1=100p l2=1000p cp=20f cs=8f

* damping, substrate on ground
* The follower bases alone would leave the secondary at a Q near 15.
XRd s1 s2 0 rppd w=1u l=3.6u b=0 m=1 ; 1 kOhm, flattens 38 to 40.5 GHz
.ends xfmr40
