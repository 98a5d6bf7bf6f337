Design review
=============

The plan was checked for faults in ordinary operation, in limits, errors and mode changes, and in its budgets. Every finding was accepted and the plan was changed. The first table gives each finding with the part of this project that covers it. Where that part is not built yet, its row in signoff/pending is named instead.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Finding
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - ABC cannot map an adder with the first sample cells.
     - high
     - Sample cells are inv_2, nand2_1 and buf_8. A library must hold an inverter, a two-input NAND and a buffer before it goes to ABC.
     - The sample cells are fixed in the locked sample limits. The library check and the adder are not built yet (pending row ``ebcor:stage:paths``).
   * - 2
     - DEIM predictions are too coarse to place the inversion supply.
     - high
     - DEIM only seeds the search. Paired direct runs that differ only in ``.temp`` bisect to 10 mV.
     - Not built yet (pending row ``ebcor:stage:inversion``).
   * - 3
     - One inversion supply per arc picks the wrong worst corner over much of a table.
     - high
     - The worst corner is decided for every entry from direct tables at the flight points.
     - Not built yet (pending rows ``ebcor:stage:inversion`` and ``ebcor:flow:flight``).
   * - 4
     - Refinement splits both axes of every failing grid cell, so grids grow far past the budget.
     - high
     - Each axis is split only at its own failing intervals, with a 13 by 13 entry budget and a final cell-centre check.
     - The refinement stage of ``ebcor grid``, whose grid sizes are given in build/sample/report.md.
   * - 5
     - The sample training grid, the order rule and the error shares do not close.
     - high
     - Training at 0.90, 1.05, 1.25 V by -55, 0, 70 C, leave-one-out over interior columns only, and a budget of 40%, 40% and 20%.
     - The sample training grid and the leave-one-out order in ``ebcor train``, and the gate on and off the grid in ``ebcor verify``.
   * - 6
     - The CI budget left out most stages.
     - high
     - The budget is rebuilt with every stage, and the baseline and full inversion run only in the flight flow.
     - .ci/run prints the time of each step. It is timed on 2 cores with ``taskset -c 0,1``, and the time is given in the closing note of the sample flow.
   * - 7
     - The temperature-sign fault is not caught at the sample's flight point.
     - high
     - The fault's test reads the ``.temp`` line back and runs a pair at 0.90 V.
     - The fault ``temperature_sign_flipped``, with a deck test that reads ``.temp`` back and a pair of runs at 0.90 V.
   * - 8
     - The first DEIM index ignores the sign of u1.
     - medium
     - The first index is the argmax of \|u1\|.
     - A test in the POD module that negates U and expects the same indices and amplification.
   * - 9
     - The cache key does not cover the kit's content.
     - medium
     - Every deck carries a digest of the files that the run reads and of the ngspice version.
     - A test that changes one byte of a copied model file and expects a new digest and a cache miss.
   * - 10
     - The cache-key fault test can pass on the faulted copy when its pair runs in parallel.
     - medium
     - The pair runs in sequence, and the second lookup must miss.
     - The fault ``cache_key_drops_temp``, whose pair runs in sequence.
   * - 11
     - The linear-scaling baseline has no temperature spread.
     - medium
     - k-factors are fitted on the project's own tt runs at 1.2 and 1.5 V and at -40, 25 and 125 C.
     - Not built yet (pending row ``ebcor:stage:linear_baseline``).

Cases from a second review
--------------------------

A second review of the plan, made by reading the plan and the specification, gave four cases. Their status in this project is as follows.

.. list-table::
   :header-rows: 1
   :widths: 4 36 60

   * - #
     - Case
     - Status
   * - 1
     - Off-grid accuracy is checked on one stimulus per cell, so other arcs can be wrong between grid points and still pass.
     - Handled in the sample flow. Cell centres are simulated for every stimulus and both edges at the verification point. The flight flow is pending (``ebcor:stage:flight_cell_centres``).
   * - 2
     - The time-step study leaves out the small-load entries that a coarse step harms most.
     - The time-step study runs at the smallest load for every slew on every stimulus at both refinement points. Its nand3_1 entry is added once that cell is built (pending row ``ebcor:cell:sg13g2_nand3_1``).
   * - 3
     - Settling is checked only at the end of the run, so the second edge can start from a partly switched output.
     - Settling is checked before the second input edge as well as at the end. On a miss both windows are doubled, at most three times.
   * - 4
     - The adder's worst OpenSTA path can be false.
     - The paths stage is not built yet. The rule is recorded in its pending row (``ebcor:rule:adder_false_paths``).
