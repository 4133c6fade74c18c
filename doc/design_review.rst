Design review
=============

This table holds the cases found against the converter's plan and against the
project's changes to it. Each row gives the failing case, its severity, what
was changed, and the bench, test or fault that covers it. Where that part is
not built yet, the row names the part that will bring it, and signoff/pending
keeps an unbuilt row for it.

Plan cases
----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Change
     - Covered by
   * - P1
     - Slow silicon at 3.0 V and -40 C is in the operating range, but the
       specification's corners pair ss only with 85 C, and the plan simulates
       the other crossings only in ``make characterise``, whose results go into
       doc/ and gate nothing. An n-channel switch at 1.65 V and the
       comparator's tail lose about 0.1 V of headroom there, and a late or
       missing STOP would pass every row.
     - high
     - signoff/vtc.toml adds the corner ss_cold (ss, 3.0 V, -40 C, high R and
       C), so every row of the specification and of the project is judged
       there from the first cell on. The other crossings stay in
       ``make characterise``, and a missing STOP or a missed limit at any of
       them must become an open row in signoff/pending.
     - Every row of the ramp bench at ss_cold. ``make characterise`` is not
       built yet (unbuilt:characterise).
   * - P2
     - The bias cell of the comparator and delay stage has no defined source
       of current. A second reference diode on IBIAS would halve the ramp's
       reference to 5 uA and double the ramp time past the window, and a
       copying device on the ramp's gate line would break the isolation rule.
     - high
     - vtc_ramp gets a third cascoded output, IBOUT, that sinks 10 uA (1 x
       IBIAS) from the diode of vtc_bias. It is a unit of the n-channel matched
       array and is counted in the current budget.
     - Row ramp_bias_current (ramp bench, 9.8 uA to 10.2 uA at every corner).
       The isolation of the gate lines in the whole converter comes with vtc
       (unbuilt:vtc).
