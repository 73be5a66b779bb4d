.. ===========================================================================
.. coupling_hand.rst   Rail coupling of pair_n64 from the kit coefficients
.. ===========================================================================

Rail coupling from the kit coefficients
=======================================

1 Design
--------

The pair's sources are routed down to two Metal2 rails below a B shield,
and its drains up over the gate strap to two Metal2 rails above it. Each
rail is 0.30 um wide at a pitch of 0.60 um, so neighbouring rails face each
other across 0.30 um. The Metal1 drops of the far rail cross the near rail
of the same group. In pair_n64 the S2 drops are the PCell's Metal1 stripes,
0.16 um wide, and the D2 drops are 0.30 um wide. Between the D2 hop over
the strap and the D1 rail, each D2 drain has a 0.30 um wide Metal2 landing
whose top edge faces the D1 rail across 0.30 um.

2 Kit coefficients
------------------

The coefficients below are the nominal values in
``$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech``, the file
that ``signoff extract`` runs Magic with. The sidewall coupling per unit
length is taken as the coefficient divided by the spacing plus the offset.

.. list-table::
   :header-rows: 1

   * - Tech file line
     - Value
     - Used for
   * - ``defaultsidewall allm2 metal2``
     - 40.981 aF/um, offset -0.033 um
     - Metal2 rail beside Metal2 rail
   * - ``defaultoverlap allm2 metal2 allm1 metal1``
     - 67.225 aF/um2
     - Metal2 rail over a Metal1 drop
   * - ``defaultsideoverlap allm2 metal2 allm1 metal1``
     - 49.543 aF/um
     - rail edge over a drop
   * - ``defaultsideoverlap allm1 metal1 allm2 metal2``
     - 31.073 aF/um
     - drop edge under a rail

At 0.30 um spacing the sidewall term is 40.981 / 0.267 = 153.49 aF/um.

3 Estimate
----------

The rail lengths are those of the GDS written by ``make layouts``. Both
source rails run from x = 4.88 um to 50.20 um and both drain rails from
9.26 um to 54.58 um, 45.32 um each. Four S2 drops cross the S1 rail and
four D2 drops cross the D1 rail. The fringe terms take the full edge
coefficient for every edge that crosses, which is an upper bound, so each
estimate is given as a range from the area term alone to area plus fringe.

.. list-table::
   :header-rows: 1

   * - Term
     - S1-S2 (fF)
     - D1-D2 (fF)
   * - Rails side by side, 45.32 um x 153.49 aF/um
     - 6.956
     - 6.956
   * - Crossings, area (4 x 0.16 x 0.30 um2, 4 x 0.30 x 0.30 um2)
     - 0.013
     - 0.024
   * - Crossings, fringe bound
     - 0.138
     - 0.193
   * - D2 landings facing the D1 rail, 4 x 0.30 um x 153.49 aF/um
     - 0
     - 0.184
   * - Estimate
     - 6.969 to 7.107
     - 7.164 to 7.357

4 Comparison with the extraction
--------------------------------

The extracted figures below are the sums that ``make coupling`` printed for
pair_n64 (``signoff extract``, then ``python -m mamris.study.coupling``).

.. list-table::
   :header-rows: 1

   * - Net pair
     - Estimate (fF)
     - Extracted (fF)
     - Extracted / lower bound
   * - S1-S2
     - 6.969 to 7.107
     - 7.053
     - 1.012
   * - D1-D2
     - 7.164 to 7.357
     - 7.280
     - 1.016

Both extracted figures fall inside their ranges. The side-by-side term
carries more than 95 % of each coupling, so a factor-of-two error in the
extraction or in the rail geometry would show at once.
