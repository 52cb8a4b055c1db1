bias_core_supply, attempt 3
===========================

Row: ``bias_core_supply`` in ``signoff/la.toml`` (``bias`` bench, at most 3% at five
corners). The unchanged circuit gives 15.9 to 19.2%, see attempt 1.

Change tried (trials on 6454d11, not committed): the PMOS half of the core as well, so
that neither mirror's drains follow the supply. Same trial deck as attempts 1 and 2.

==============================================================  ==========================
Core                                                            Change (tt .. slow_lowres)
==============================================================  ==========================
PMOS self-cascode (20u/0.5u over 10u/1u, gates on ``vp``),      16.6 to 19.7%
short NMOS core unchanged
the same over a 4u/0.5u NMOS core                               11.3 to 14.1%
the same with the drain of ``xmn2`` held ideal at 0.3 V         2.8 to 5.4%
full cascode, NMOS 4u/0.3u at an ideal 0.8 V, PMOS 20u/0.5u     7.5 to 14.5%
  at an ideal vdd less 0.85 V
ratio 1:4, PMOS 40u/1u or 80u/2u to raise ``vp``, NMOS          3.2 to 8.5%
  cascode 2u/0.5u m=4 at an ideal 0.75 to 0.9 V
==============================================================  ==========================

Why it fell short: the PMOS self-cascode's upper device sits between ``b1``, about
``vp`` plus its own Vsg, and ``vn`` at 0.70 to 0.77 V, which leaves it in triode at 1.14 V,
so the lower device's drain still follows ``vn``. Under the full cascode the 10u/1u pair
ran with 0.23 V of Vsd against 0.3 V of overdrive. Wider PMOS devices raised ``vp`` by only
10 to 20 mV, because the PMOS threshold makes most of its 0.7 V. A cascode of both
halves needs about 1.4 V of the two diodes plus two saturation voltages, and the supply
gives 1.14 V.

Not tried: a regulated cascode or an amplifier that holds the drain of ``xmn2`` at that of
``xmn1``, a regulated local supply for the core and every PMOS mirror of the block, and a
core of a lower Vgs (wide NMOS in weak inversion), which gives up the short-channel
tracking of the amplifier's stages.
