boost_n tail in another model bin
=================================

The boost_n tail ran at 0.685 uA at tt on the extracted cells, against the 1 uA of its design, and
at 0.45 to 0.95 uA over the corners (``signoff sim signoff/kontia.toml bias``, ``boost_n_ua``).
That is 0.63 to 0.73 of twice the bias unit, and the booster loop crossed at 2.1 MHz at tt.

Cause
-----

XMT was listed as one W = 8 um device and drawn as two W = 4 um fingers, which extract as two
W = 4 um devices. MB4, the diode it mirrors, is two W = 2 um units in the bias cell. The kit's
models are binned by width, and neither the W = 4 nor the W = 8 bin scales from the W = 2 bin at
the same Vgs. The mirror ratio therefore followed the bins and not the drawn geometry.

Fix
---

XMT is now four W = 2 um, L = 2 um units (XMTA to XMTD), each of MB4's own size and generator
settings on its own diffusion, drawn two by two in the boost_n cell's old outline and listed so in
the netlist. The extracted tail runs at 0.981 uA at tt and 0.707 to 1.303 uA over the corners, 0.98
to 1.00 of twice the bias unit. The booster crossover is 2.9 MHz at tt, its phase margin 85.8 deg,
and ``booster_window`` rose from 0.334 to 0.349 V.
