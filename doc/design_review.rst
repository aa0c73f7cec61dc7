Design review
=============

The first review of the plan and its findings DR-1 to DR-10 are kept in doc/review.md with the
test or run that covers each. A second review of the plan, by reading the requirements and the
plan only, brought the case below; it held for the plan and was fixed as shown.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The binding temperature-coefficient row was planned to stand pending. Centred flat for the
       kit's card, the netlist that ngspice runs tilts by about 4 mV over 0 to 100 C, which with
       curvature and corner spread reads over 60 ppm/C, although one centring meets the row in
       both models.
     - High: a binding row pending bars a release.
     - R1 is centred midway between the ratio that is flat in ngspice and the one that is flat
       with the card's tc1 and tc2, before layout. The locked row and a card-mode row of the
       project's own configuration are both held to 60 ppm/C at every corner.
     - tc bench (row tc_untrimmed): 42.0, 36.6 and 45.6 ppm/C; tc_card command bench (row
       tc_untrimmed_card): 26.7, 36.4 and 19.6 ppm/C at tt, ss_cold and ff_hot, on the schematic.
