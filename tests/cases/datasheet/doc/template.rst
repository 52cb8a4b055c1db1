Small slice
===========

Figures from @RUN@.

.. generated:: corners

.. generated:: verdicts

.. generated:: views

.. generated:: locked:small

.. generated:: own:small

.. figure:: doc/plot.png

   A plot from @RUN@.

.. generated:: open
