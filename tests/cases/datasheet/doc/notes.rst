Small notes
===========

Text.
