.subckt tuned_pair p1 p2 pct s1 s2 sct f0=20g k=0.27 q=15 l1=200p l2=200p cp=0 cs=0 ks=0.5
* l1 and l2 are the whole windings seen differentially. The halves of a winding couple by ks,
* and a primary half couples to the far secondary half by k ks, so the differential coupling is k.
.param w0={6.2831853*f0}
.param c1={1/(w0*w0*l1) - cp}
.param c2={1/(w0*w0*l2) - cs}
.param a1={sqrt(c1/1.5e-15)*1e-6}
.param a2={sqrt(c2/1.5e-15)*1e-6}
.param lh1={l1/(2*(1+ks))}
.param lh2={l2/(2*(1+ks))}

* windings, loss at Q
Lp1 p1 p1m {lh1}
Rp1 p1m pct {w0*l1/(2*q)}
Lp2 pct p2m {lh1}
Rp2 p2m p2 {w0*l1/(2*q)}
Ls1 s1 s1m {lh2}
Rs1 s1m sct {w0*l2/(2*q)}
Ls2 sct s2m {lh2}
Rs2 s2m s2 {w0*l2/(2*q)}
Kp Lp1 Lp2 {ks}
Ks Ls1 Ls2 {ks}
K11 Lp1 Ls1 {k}
K22 Lp2 Ls2 {k}
K12 Lp1 Ls2 {k*ks}
K21 Lp2 Ls1 {k*ks}

* tuning
Xc1 p1 p2 cap_cmim w={a1} l={a1} ; primary to f0 with cp
Xc2 s1 s2 cap_cmim w={a2} l={a2} ; secondary to f0 with cs
.ends tuned_pair
