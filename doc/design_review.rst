Design review
=============

The plan was reviewed before any design work, by working concrete cases through it at the
worst corners. Each finding below was fixed in the plan or in the design, and each row names
the test or run that shows the fix. DR1 to DR9 come from the first review of the plan, SR1 to
SR4 from a second reading of the plan and the specification, which simulated nothing. No limit
of the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 32 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Shown by
   * - DR1
     - serious
     - The parasitic C_p on TOP shrinks the input range to 0.6 V +- 0.6a. With a 2 pF array
       and 80 fF on TOP, a = 0.95 at cap low, 0.02 V reads 0, 1.18 V reads 255, and the
       endpoint-corrected error reaches 1.39 LSB.
     - 256 units of 15.1 fF (3.87 pF at typical), so that a stays at 0.98 or above at cap
       low. The benches print a, and an end input that reads 0 or 255 fails the run.
     - convert_tt and convert print a and fail on a clipped end input
       (``tests/test_measure.py::test_clipped_end_fails``); hold prints a.
   * - DR2
     - serious
     - Standard devices leave the gate on TOP with a dead zone of megohms between 0.72 V and
       1.03 V at ss, -40 C, 1.62 V.
     - Long-channel nfet_01v8 (W = 1 um, L = 1 um) for the lower half and a wide
       pfet_01v8_lvt (W = 4 um, L = 0.35 um) for the upper half. The series guard gate stays
       in reserve.
     - ``make sampler-sweep`` (gate resistance over 0 to 1.2 V at ss_cold, hold leakage at
       ff_hot), recorded in "Sampler resistance and hold leakage": at most 25 kOhm and a
       0.163 us time constant at ss_cold, at most 23 pA at ff_hot; the held_error row.
   * - DR3
     - serious
     - A trim search on single decisions at VIN = VREF/2 truncates, so the residual offset can
       reach a whole step, 2.36 mV against 2.34 mV.
     - The search runs with VIN half a step above VREF/2, so it rounds. Production takes the
       majority of 15 decisions a step.
     - ``tests/test_trim.py`` (a comparator 0.7 step from a code, both directions); the offset
       row.
   * - DR4
     - serious
     - A START between two clock edges is never seen and the old D is read as new; TEST taken on
       a raw START edge during a conversion switches the DAC to TCODE mid-search.
     - START high for two periods, DONE falls when a START is accepted, TEST registered only
       when a START is accepted while idle, a START during a conversion ignored.
     - ``tests/test_logic.py``: short START, START during a conversion, TEST changed during a
       conversion.
   * - DR5
     - serious
     - Comparing codes with VIN / LSB shows up to 0.86 LSB of quantisation on a perfect
       converter, so 0.15 LSB of INL can fail the 1 LSB row.
     - The eight inputs sit at code centres, (k + 0.5) LSB.
     - ``tests/test_measure.py``: an ideal quantiser reads 0, a one-code slip reads 1.
   * - DR6
     - minor
     - A PMOS pair cannot take 0 to 1.2 V of common mode at 1.62 V, slow and cold, and a
       long-channel pair leaves no tail headroom there.
     - pfet_01v8_lvt pair at L = 0.35 um, W L = 4 um2, linear from 0.55 to 0.65 V with the
       right sign from 0 to 1.2 V.
     - convert at ss_cold with both end inputs; the offset row.
   * - DR7
     - minor
     - The offset budget left out the change of the pedestal between the trim point and the
       corner (0.18 to 0.5 mV).
     - A 0.3 mV line of its own in the offset budget.
     - The offset row at ff_hot. With 20 mismatch samples there it is still missed (0.98 LSB
       on the worst sample), because the comparator offset itself drifts between the trim point
       and the corner. The miss is in the pending list, and the design note "Offset after trim
       missed at ff_hot" records the cause.
   * - DR8
     - minor
     - Budgets divided by the nominal array, while cap low gives 19% less and cap high 22% more.
     - Every capacitor budget is worked at the cap corner of its process corner.
     - held_error at ff_hot; conversion at ss_cold.
   * - DR9
     - minor
     - The heads of res_high_po carry no temperature coefficient, so narrow fine units move the
       trim step by -3.1% at 125 C.
     - Every ladder resistor is 2 um wide.
     - The trim_step_drift row.
   * - SR1
     - serious
     - A start-up circuit that never kicks leaves the bias at leakage. The supply current then
       stays within 2% of that leakage and the start-up row reads about 10 us, while the part
       never converts.
     - The start-up bench takes its final value from an operating point that it checks is live,
       and reports the whole run length when the ramped current does not end within 2% of it.
     - The startup bench and the planted fault
       ``tests/faults/bias_startup_inject_node.patch``, which fails the bias_startup row.
   * - SR2
     - serious
     - A START held high until DONE rises is taken again as soon as the converter is idle,
       and D changes while the host reads it.
     - A START is accepted only on a rising edge of the synchronised START seen while idle, and
       START must go low before the next one.
     - ``tests/test_logic.py``: START held past the end of a conversion, and a START raised
       during a conversion and still high at its end.
   * - SR3
     - minor
     - Stepping test-mode codes within one hold can take TOP outside 0 to 1.2 V (code 255 with
       VIN = 0.02 V puts it at -0.56 V). The junction on TOP then conducts and later decisions
       of the same hold are false.
     - A code for which VIN - a (D LSB - VREF/2) leaves 0 to 1.2 V spoils the hold, and a new
       START is needed before further decisions are used. The datasheet states the rule. The
       dnl bench keeps every forced code inside the range.
     - Stated in the README, Test mode; the dnl bench.
   * - SR4
     - serious
     - DONE had no defined level after reset or after a test-mode hold, so a host that detects
       a lost START by waiting for DONE to fall can hang.
     - DONE is high whenever the converter is idle, during and after reset and after a
       test-mode hold ends.
     - ``tests/test_logic.py``: DONE after reset and after a test-mode hold.
