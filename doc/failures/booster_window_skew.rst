Booster outputs out of range at the skew corners
================================================

At the skew process corners, 85 C, 1.98 V and low passives, ``gcn`` was 2.6 mV above the boost_n
output ceiling at fs (9.4 mV in the worst of 30 mismatch samples), and ``gcp`` only 2.7 mV above
the boost_p output floor at sf (5.8 mV below it in the worst sample). The open-loop gain still
passed (85 to 94 dB), so no row flagged a cascode that had lost its booster.

Cause
-----

Each window is set by thresholds alone. The boost_n ceiling is ``sn`` plus Vsg of its pfet pair,
less the pair's Vdsat, and ``gcn`` is ``sn`` plus Vgs of MN2, so the margin shrinks with a slow
nfet and a fast pfet. The boost_p floor and ``gcp`` mirror this with the nfet pair and MP2. The
input common mode cancels out, so shifting ``vrefn`` or ``vrefp`` does not help.

A first attempt narrowed both pairs for a higher Vsg. It lost margin instead, because the pair's
Vdsat rose faster than its Vgs (``gcn`` at -30 mV, ``gcp`` at -17 mV at the skew corners). A
boost_p pair of L = 8 um lost margin in the same way.

Fix
---

MN2 is nfet_01v8_lvt, MP2 is pfet_01v8_lvt at 160 um / 0.35 um, and the boost_p pair is 1 um /
4 um. The worst of 30 samples is now 104 mV for ``gcn`` at fs and 153 mV for ``gcp`` at sf, with
the core and boosters extracted (``make crossings``), and the project row ``booster_window`` in ``signoff/kontia.toml`` holds all four
output margins at 50 mV or more in every sample at the five corners. ``doc/crossings.rst`` gives
the margins at the skew corners.

The margins need Vdsat of drawn devices, which extraction renumbers, so ``benches/openloop.sp``
takes each Vdsat from a bench copy of the device whose terminals follow the drawn one.
