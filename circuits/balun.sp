.subckt balun p pg s1 s2 sct f0=77g k=0.27 q=15 l1=60p l2=100p cp=0 cs=0 ks=0.5
* l2 is the whole secondary seen differentially. Its halves couple by ks, and each couples
* to the primary by k sqrt((1+ks)/2), so the differential coupling is k.
.param w0={6.2831853*f0}
.param c1={1/(w0*w0*l1) - cp}
.param c2={1/(w0*w0*l2) - cs}
.param a1={sqrt(c1/1.5e-15)*1e-6}
.param a2={sqrt(c2/1.5e-15)*1e-6}
.param lh2={l2/(2*(1+ks))}

* windings, loss at Q
Lp p p1 {l1}
Rp p1 pg {w0*l1/q}
Ls1 s1 s1m {lh2}
Rs1 s1m sct {w0*l2/(2*q)}
Ls2 sct s2m {lh2}
Rs2 s2m s2 {w0*l2/(2*q)}
Ks Ls1 Ls2 {ks}
Kp1 Lp Ls1 {k*sqrt((1+ks)/2)}
Kp2 Lp Ls2 {k*sqrt((1+ks)/2)}

* tuning
Xc1 p pg cap_cmim w={a1} l={a1} ; primary to f0 with cp
Xc2 s1 s2 cap_cmim w={a2} l={a2} ; secondary to f0 with cs
.ends balun
