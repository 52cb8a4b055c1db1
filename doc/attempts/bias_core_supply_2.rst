bias_core_supply, attempt 2
===========================

Row: ``bias_core_supply`` in ``signoff/la.toml`` (``bias`` bench, at most 3% at five
corners). The unchanged circuit gives 15.9 to 19.2%, see attempt 1.

Change tried (trials on 6454d11, not committed): an NMOS cascode on ``xmn2``, so that its
drain no longer follows ``vp``. Same trial deck as attempt 1 (bias block alone, operating
points at 1.14, 1.20 and 1.26 V, five corners, schematic).

First the limit. With the drain of ``xmn2`` held by an ideal source at 0.5 V and its
current copied into ``vp``, the change was 4.4, 3.6, 5.5, 6.1 and 6.2% at tt, slow, fast,
slow_cold and slow_lowres. With the PMOS mirror replaced by an ideal copy as well it was
0.00% at all five, so the supply enters the core only through the drain voltages.

=====================================================  =================================
Cascode                                                Change (tt, slow, fast, cold, lr)
=====================================================  =================================
``xmc2`` 2u to 8u/0.13u, gate on ``vn``                current falls to 0.01 to 22 uA
``xmc2`` 4u/0.3u, gate on ``vn``                       8.4, 8.8, 7.5, 11.3, 9.2% (27 uA)
``xmc1``, ``xmc2`` 2u/0.2u, gate from a PMOS copy      no start at slow_cold, 9.9-16.8%
  into a 0.3u/2u diode
``xmc1``, ``xmc2`` 2u/0.2u, ideal gate at 0.95 V       10.9, 9.4, 13.4, 12.2, 15.3%
ratio 1:4, PMOS 20u/2u, ``xmc2`` 2u/0.5u m=4,          3.1, 2.8, 3.7, 3.7, 4.5%
  ideal gate at 0.7 V, xrs refitted
=====================================================  =================================

Why it fell short: the cascode must fit under ``vp``, which is vdd less the PMOS diode's
0.70 to 0.75 V, only 0.39 to 0.45 V at 1.14 V. A gate on ``vn`` leaves ``xmn2`` about
0.1 V of Vds and the current collapses. An ideal gate at 0.7 V (the best case above) held
the drain of ``xmn2`` within 6 mV over the supply range at slow_lowres, but at 0.13 V of
Vds, in triode, where the loop multiplies the PMOS mirror's ratio error (1% over the
range) into 4.5%. A gate bias drawn from the core itself is off while the core is off, so
the start-up circuit would also have to drive it.
