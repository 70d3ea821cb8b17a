Biscal reference manual
=======================

Biscal is the 6-bit asynchronous SAR back end of a SAR-assisted cyclic ADC on
the SKY130 1.8 V devices, and the library of layout primitives it is built
from. The conversion scheme follows "Design of a hybrid SAR-cyclic ADC with
gain-error calibration" (sections II.A, II.D and II.E): a top-plate-sampled
CDAC with split-capacitor switching and a comparator made of the diode-loaded
preamplifier of section II.C and a StrongARM latch.

.. toctree::
   :maxdepth: 2

   sizing
   primitives
   comparator
   cdac
   sar_backend
   signoff
   design_review
