Enable driver stops the operating point
=======================================

With the first enable cell in the channel, the operating point of every bench failed at ss_cold
and ss_hot. Dynamic and true gmin stepping and source stepping all failed, and the transient
fallback ended with "timestep too small". The ``startup`` and ``powerdown`` benches therefore
gave no figure at the slow corners, while tt and both fast corners ran.

Cause
-----

The header driver's pull-down was one nfet_01v8 of W = 0.42 um and L = 20 um. Removing it alone
let the operating point converge, and so did W = 0.5 um at L = 20 um, W = 1 um at L = 20 um or
W = 0.42 um at L = 8 or 10 um. We did not trace it further into the model's bins.

Fix
---

The pull-down is two nfets of W = 0.5 um and L = 20 um in series, which also halves its current
for a slower ``vdda`` ramp. The ``powerdown`` and ``startup`` benches run at all five corners.
