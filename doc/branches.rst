Resistor branches against temperature
=====================================

``make branches`` measures the open-loop lock point (``doc/loop.rst``) of the R_hp branch alone
(codes 32768 and 0) and of both branches (codes 32768 and 20480) at -40, 27 and 85 C, at tt and
1.8 V on the schematic. The R_hp branch alone gives its conductance, and the difference of the two
locks gives that of R_gp. A quadratic in temperature is fitted through the logarithm of each, about
27 C, and the deviation after the best two-point trim follows from weighting the two branches by
every ratio from 0 to 2 and taking the smallest peak-to-peak frequency change from -40 to 85 C.

The run below was made by hand with the circuit of this release, outside CI.

.. list-table::
   :header-rows: 1

   * - figure
     - -40 C
     - 27 C
     - 85 C
   * - lock, R_hp alone, MHz
     - 77.350
     - 75.023
     - 71.749
   * - lock, both branches, MHz
     - 30.028
     - 30.341
     - 29.667

.. list-table::
   :header-rows: 1

   * - branch
     - first order, ppm/K
     - second order, ppm/K\ :sup:`2`
   * - R_hp (res_high_po), as a frequency
     - -624
     - -2.51
   * - R_gp (res_generic_po), as a frequency
     - -952
     - -1.41

The predicted deviation after the best two-point trim is 18423 ppm peak to peak, against the
specification's 4000 ppm. Both branches fall with temperature, as the kit's models say, and the
subtraction cancels their first orders. Their curvatures do not cancel, and the R_hp branch bends
more than the kit's sheet-resistance curvature alone (about -1.1 ppm/K\ :sup:`2` in conductance)
would give. The extra bend in this bench was not traced to a device. The deviation row is judged by
the real-number model, which is not built yet, and stays in ``signoff/pending``.
