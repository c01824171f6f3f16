.subckt xfmr40 p pg s1 s2 sct
.param fl=36g fh=48g
.param k={(fh*fh-fl*fl)/(fh*fh+fl*fl)}

* step-up balun, about 80 ohm at the collectors
* The band edges sit 6% above the 38 to 40.5 GHz band, because the follower bases that load the
* secondary pull it down most at slow and hot.
X1 p pg s1 s2 sct balun f0={fl*sqrt(1+k)} k={k} q=15 l1=100p l2=1000p cp=20f cs=6f

* damping, substrate on ground
* The follower bases alone would leave the secondary at a Q near 15.
XRd s1 s2 0 rppd w=1u l=3.6u b=0 m=1 ; 1 kOhm, flattens 38 to 40.5 GHz
.ends xfmr40
