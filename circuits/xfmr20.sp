.subckt xfmr20 p1 p2 pct s1 s2 sct
.param fl=17.0g fh=22.5g
.param k={(fh*fh-fl*fl)/(fh*fh+fl*fl)}

* 80 ohm a side at the collectors, step-up to the follower bases
X1 p1 p2 pct s1 s2 sct tuned_pair f0={fl*sqrt(1+k)} k={k} q=15 l1=400p l2=600p cp=10f cs=6f

* damping, substrate on ground
* The follower bases alone would leave the secondary at a Q near 15.
XRd s1 s2 0 rppd w=1u l=2.05u b=0 m=1 ; 600 ohm, flattens 19 to 20.25 GHz
.ends xfmr20
