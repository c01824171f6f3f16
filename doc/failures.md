# Design failures

Each entry names the run that showed the failure, its cause and the fix.

## Common-mode resonance of the interstage transformers near 80 GHz
The first front-end run (inbuf, xfmr20, dbl40 and xfmr40 into a stand-in load, typical, 78.5 GHz) showed 0.17 V of 80 GHz signal on both dbl40 follower bases, as large as half the wanted 20 GHz drive. The push-push pair passes a common-mode input straight to its output, so it reached col40 as well.
Cause: the first transformer models had uncoupled winding halves, so each secondary half resonated with the follower base capacitance near 71 GHz in common mode, and the even-order collector current of inbuf excited it.
Fix: the halves of every centre-tapped winding now couple by 0.5, as in a real centre-tapped coil, with the differential inductance kept. The 80 GHz residue at the follower bases fell to 7 mV.

## dbl40 followers overdriven
The same run gave 0.31 V a side at the dbl40 follower bases against the 0.25 V limit that keeps their forward base-collector voltage inside the 0.3 V rule.
Cause: xfmr20 stepped up by too much with a 1 nH secondary.
Fix: a 600 pH secondary, which gives 0.26 V a side at 78.5 GHz out.
