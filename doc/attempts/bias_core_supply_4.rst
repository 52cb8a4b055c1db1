bias_core_supply, attempt 4
===========================

Row: ``bias_core_supply`` in ``signoff/la.toml`` (``bias`` bench, at most 3% at five
corners). The unchanged circuit gives 15.9 to 19.2%, see attempt 1.

Change built (committed in fade6c4): neither core PMOS is a diode any more. A drain amplifier
holds the drain of ``xmn2`` (``vd2``) at ``vn`` and drives the PMOS gate line ``vp``, so both
PMOS devices run at the same Vsd and both NMOS drains sit at fixed voltages whatever the
supply. The amplifier is an NMOS pair with a PMOS mirror load, its output on ``vp``:

===========================  =================================================
Device                       Choice
===========================  =================================================
``xma1``, ``xma2``           sg13_hv_nmos 8u/1u m=2, inputs ``vd2`` and ``vn``
``xma3``, ``xma4``           sg13_lv_pmos 2u/1u mirror
``xmat``                     sg13_lv_nmos 0.5u/4u, gate on ``vn``, about 2 uA
``xcvp``                     cap_cmim 14u x 14u (was 10u x 10u), dominant pole
``xrs``                      105.5 um (was 85.53 um), core current refitted at tt
``xms3``                     gate on ``vd2`` (was ``vn``)
===========================  =================================================

Results (``bias`` bench, extracted amplifier, circuits of fade6c4):

===========  ==============================  ==========  ===============
Corner       Core current at 1.14/1.20/1.26  Change      vcm_ref change
===========  ==============================  ==========  ===============
tt           49.31 / 49.34 / 49.36 uA        0.09%       115.2 mV
slow         32.90 / 32.92 / 32.92 uA        0.06%       115.0 mV
fast         73.37 / 73.45 / 73.49 uA        0.16%       115.5 mV
slow_cold    49.04 / 49.09 / 49.12 uA        0.14%       115.8 mV
slow_lowres  51.83 / 51.96 / 52.01 uA        0.35%       115.2 mV
===========  ==============================  ==========  ===============

``vcm_ref`` now follows the supply one for one, as the CML output levels it stands for do
when their currents hold.

What the kit forced:

- A thin-oxide input pair (1u/2u to 8u/1u) sits with its tail at ``vn`` less about 0.45 V,
  while its output must reach ``vp``, only 0.37 to 0.42 V at 1.14 V. ``xma2`` went into
  triode at slow_lowres (0.11 V of Vds against 0.22 V of Vdsat), the amplifier stood 35 to
  45 mV off balance and the change was 5 to 7% there. The thick-oxide pair's Vgs puts the
  tail 0.08 to 0.15 V above ground and leaves ``xma2`` 0.08 V or more above saturation.
- A tail that grows with ``vn`` faster than the mirror load can follow latched the
  amplifier with both inputs in triode and the core at 130 uA. The load is sized well above
  the tail current for that reason.
- With ``xms3`` on ``vn``, the operating point at slow_cold found a state at 0.2 uA with
  ``vn`` at 0.46 V: enough to release the start-up, too little to turn on the thick-oxide
  pair. A power-up ramp at fast stayed at 5 uA the same way, while every operating point
  was right. ``xms3`` now watches ``vd2``. The bench ramps the supply and reference from
  zero and holds the final current against the operating point (row ``bias_startup``), and
  the planted fault ``bias_startup_watches_vn`` must trip it.
- The loop, broken at the gate of ``xma1`` with a copy of that gate left on ``vd2``, had
  11 to 35 degrees of phase margin at 10 uA of tail current and ``xcvp`` at 10u. A Miller
  capacitor from ``vp`` to ``vd2`` made it worse. At 2 uA and 14u it gives a loop gain of
  12.5 to 16.4 dB, unity gain at 9 to 29 MHz and 43 (fast) to 63 (slow_lowres) degrees.

Checks on the bias block alone with the extracted amplifier (trial decks, operating
points, transients and AC with the circuit of fade6c4, not part of any bench): a power-up
ramp of 1 us at every corner and at tt with 1.14 and 1.26 V, and of 50 us at every corner,
reaches the operating point within 0.1%. An input offset of 5 mV moves the core current
0.7 to 0.85%. Mismatch was not simulated.

The corner currents at 1.20 V moved against the unchanged block: tt -0.1%, slow -4.6%,
fast +1.1%, slow_cold +12.6% and slow_lowres +12.1%. The old circuit ran ``xmn2`` at the
drain voltage of ``vp``, and its short channel lost current there at cold and with low
rsil. That same drain dependence is the supply fault, so the corner currents can not be
kept and the supply dependence removed together. At each corner's own supply the current
is +4.2% at slow, -6.1% at fast and +24 to +25% at slow_cold and slow_lowres.
