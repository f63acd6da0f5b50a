Design review cases
===================

1 Second review of the plan
---------------------------

The cases below were read from the plan and the specification and then run on the channel schematic, one bench over the nine corner points.

.. list-table:: Cases and their handling
   :header-rows: 1

   * - Case
     - Held for the plan
     - Handling
   * - 1. No figure reads ``out``
     - Yes. Every figure read ``hold``, so a follower that is off at low held values passed every row.
     - The pulse bench reads ``out`` with 1 pF on it at the read instant of each held value and prints the smallest incremental hold-to-out gain between neighbouring peaks. The project's own row ``readout_gain`` asks for 0.75 or more at every corner point. The schematic gives 0.84.
   * - 2. Rising pulse order hides a dead reset
     - Yes. With rising peaks every pulse overrides the last held value, and no reset width was stated.
     - The pulse bench runs one train in falling order, 2.5 V first, with a 200 ns reset after each read. The bench test with a dead-reset stand-in reads an error of 2.0 V. The minimum reset width of the channel is 200 ns.
