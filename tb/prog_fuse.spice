* prog_fuse: bench poly fuse for the program benches, not part of the macro
* Node heat integrates the time spent above the blow current, 1 V per us. Once it passes 2 V it keeps
* rising to 3 V whatever the current, so the fuse moves to its blown resistance within 20 ns even though
* the current falls on the way, and heat is never discharged, so it never recovers.
* Node current is the fuse current in mA, for the peak and the stress checks. pre_blown = 1 starts the
* fuse blown. The open variant is r_blown = 1e9.
.subckt prog_fuse P N r_fresh=100 r_blown=10k pre_blown=0 i_blow=5m
bfuse P N i = v(P, N) / v(r_now)
br r_now 0 v = {r_fresh} * exp(min(max((v(heat) - 2) / 0.02, {pre_blown}), 1) * ln({r_blown} / {r_fresh}))
bheat 0 heat i = (abs(v(P, N)) / v(r_now) > {i_blow} || v(heat) > 2) && v(heat) < 3 ? 1e-6 : 0
cheat heat 0 1p
rheat heat 0 1e18
bcurrent current 0 v = 1e3 * v(P, N) / v(r_now)
.ends prog_fuse
