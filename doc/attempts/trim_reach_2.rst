trim_reach, attempt 2
=====================

Rows: ``trim_reach_low`` and ``trim_reach_high`` (``sampler`` bench, 20 mismatch samples at
tt, slow and fast, at least 60 mV, schematic).

Change tried (trial on commit 413d7f5, not committed): larger trim DAC devices with the
reference set again.

=============  =================  ===============
Device         Before             Trial
=============  =================  ===============
``xu0-5``      0.15u/5.5u         0.3u/12u
``xmk_dac``    0.15u/0.8u         0.3u/4.8u
``xmn_dac``    0.15u/0.5u, m=3    0.3u/1u
``xmd_dac``    2u/0.5u            1.48u/0.37u
``xmo_dac``    2u/1u, m=16        1.47u/1u, m=16
=============  =================  ===============

Cells of the same W/L but twice the width and length take a different share of the
reference at each corner, because the share comes from the difference between the long
narrow cells and the short wide diode. The reference was fitted again on a DC deck that
holds the pair drains at 0.7 V and reads the injector currents (run at the four corners
with the bias block). The shorter diode and the longer ``xmk_dac`` restored the fast
corner, and ``xmo_dac`` set tt.

Without mismatch (``sampler_codes``, schematic):

=============  =======  =======  =========  =========
Corner         Code 0   Code 63  Mean step  clk-to-q
=============  =======  =======  =========  =========
tt             -61.95   +61.95   1.967      235.0 ps
slow           -60.49   +60.73   1.924      327.3 ps
fast           -61.83   +60.97   1.949      171.5 ps
slow at -20 C  -63.54   +63.29   2.013      361.9 ps
=============  =======  =======  =========  =========

Codes and steps in mV. Before the change the same bench gave -62.20 / +61.83 mV and 234.7 ps at tt. The clock load
stayed at 11.15 fF.

With mismatch (``sampler`` bench, 20 samples a corner):

=========  ======================  ======================  ============
Corner     Lowest below code 32    Lowest above code 32    Sigma (mV)
=========  ======================  ======================  ============
tt         59.9 (1 short)          59.1 (2 short)          1.75 / 2.0
fast       59.1 (1 short)          58.1 or less (4 short)  1.93 / 2.16
=========  ======================  ======================  ============

The unchanged circuit gave a sigma of 2.0 / 1.9 mV at tt and 1.9 / 2.1 mV at fast. The slow
mismatch run was not made, because the nominal ends at slow had already fallen to 60.5 mV.

Why it fell short: the sigma barely moved, and the corners spread wider. The fit left the
slow corner 2.5% low and slow at -20 C 3.5% high, so no single reference setting holds
every corner near 62 mV with a mean step of at most 2 mV. Attempt 3 shows that most of the
spread at tt does not come from the trim DAC at all.
