roapeak design review
=====================

The plan was reviewed twice before design work: the first version before any circuit
existed (R1 to R10), and the second version after the first cut had landed (R11 to R16).
Each finding below has its failing case, its severity, the fix or the reason for none, and
the test or run in this project that covers it, with its result now. Unless a result
says otherwise it is from ``signoff run signoff/roapeak.toml`` at the five locked corners.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 20 26

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - result now
@@ROWS@@
