Design failures
===============

Each entry gives what failed, its cause and the fix. Entries are kept after the fix.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Where
     - Cause
     - Fix
   * - top cell, first behavioural loop
     - The output buffer's divider outputs and the pfd's down output were both named dn in the top
       cell, so two voltage-driven outputs met on one net and the operating point was singular.
     - The buffer's outputs to the quadrature divider were renamed divp and divn.
   * - behavioural blocks, first loop
     - Each CML output pair was written as a differential source plus a common-mode source that read
       the differential voltage back, which is a loop of voltage sources.
     - Each output is now its own source to ground around vcc - 0.15 V.
