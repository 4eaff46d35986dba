.. ============================================================================
.. design_review.rst   review findings of the plan and their coverage
.. ============================================================================

==========================
Design review of the plan
==========================

1. Findings
===========

The plan was reviewed before design by reading and arithmetic. Every finding below is fixed in the
architecture as built, and each names the bench or run that covers it with the result of its last run.
Results name the bench, the corner and whether the netlist was the schematic. A run that still fails is
written down as failing.

The findings, their severity and their coverage are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 28 32

   * - id
     - failing case
     - severity
     - fix as built
     - test or run, result
@ROWS@

2. Second review
================

A second reading of the plan and the specification raised four cases, none of them simulated at the time.
Each was checked by the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - case
     - failing case
     - fix as built
     - test or run, result
@CASES@
