bias_core_supply, attempt 1
===========================

Row: ``bias_core_supply`` in ``signoff/la.toml``, the change of the constant-gm core
current from 1.14 to 1.26 V over its value at 1.20 V, at most 3% at the amplifier's five
corners (``bias`` bench, extracted amplifier on ``vcm_ref`` and ``ibias_la``).

Unchanged circuit (``bias`` bench, circuits of 6454d11, extracted amplifier):

===========  ==============================  ==========  ===============
Corner       Core current at 1.14/1.20/1.26  Change      vcm_ref change
===========  ==============================  ==========  ===============
tt           45.25 / 49.41 / 53.41 uA        16.52%      73.3 mV
slow         31.57 / 34.51 / 37.35 uA        16.75%      72.7 mV
fast         66.72 / 72.63 / 78.25 uA        15.88%      72.1 mV
slow_cold    39.33 / 43.61 / 47.72 uA        19.22%      72.7 mV
slow_lowres  41.96 / 46.35 / 50.60 uA        18.64%      68.4 mV
===========  ==============================  ==========  ===============

Change tried (trials on 6454d11, not committed): longer core devices, with ``xrs``
lengthened to hold 49.4 uA at tt and 1.20 V where noted. The trials ran the bias block
alone with the amplifier's centre tap as an rsil and cap_cmim load on ``vcm_ref``, in an
operating-point sweep at the same five corners (schematic).

=================================  =========  ===========================================
Core (xmn1, xmn2)                  xrs (um)   Change at tt, slow, fast, slow_cold, lowres
=================================  =========  ===========================================
4u/0.5u, ratio 1:2                 85.53      11.2, 10.9, 10.8, 13.5, 11.6% (49.7 uA)
4u/0.5u, ratio 1:4                 152.1      7.6, 7.5, 7.3, 8.8, 8.0%
4u/0.5u, ratio 1:8                 204.8      6.2, 6.2, 5.9, 7.0, 6.6%
8u/1u, ratio 1:4                   150.9      6.4, 6.2, 6.2, 7.4, 6.6%
=================================  =========  ===========================================

Why it fell short: the supply reaches the core through the drain of ``xmn2``, which sits
on the PMOS diode ``vp`` and so moves with vdd (0.45 to 0.54 V at tt), and through the
drain of ``xmp1``, which sits on the NMOS diode ``vn`` and so sees vdd less a fixed
voltage. Operating points of single devices at tt show how much current each drain volt
carries: +5.2% per 100 mV of Vds for the core's 1u/0.13u at a Vgs of 0.7 V, +2.8% for
2u/0.5u and still +2.25% for 4u/1u; the core PMOS 10u/1u gives +0.8% per 100 mV of Vsd.
The constant-gm loop turns a ratio error between its two branches into a larger current
error (about 2.4 times at 1:2), so even 1 um devices leave 6 to 7%. Longer core devices
also lose the short-channel tracking of the amplifier's stages.
