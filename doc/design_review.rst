Design review
=============

The plan was reviewed before any design work, by working concrete cases through it at the
worst corners. Each finding below was fixed in the plan or in the design, and each row names
the test or run that shows the fix. DR1 to DR9 come from the first review of the plan, SR1 to
SR4 from a second reading of the plan and the specification, which simulated nothing, and AR1 to
AR9 from the review of the comparator change (offset storage), which was made by hand
calculation before the change was built. CR1 to CR6 come from a review of the complete
converter, read as netlists and as the waveforms of one pair of conversions at tt, and LR1 to
LR5 from a review of the plan to draw the comparator, ladder and bias, made by hand estimate.
No limit of the specification was eased for any of them. Figures in the rows up to AR9 come
from the schematic of the comparator, bias and ladder with the drawn core's capacitance-only
extraction, and those of CR1 to LR5 from the view that each row names.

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
       0.163 us time constant at ss_cold, at most 23 pA at ff_hot; the held_error row. The
       model bench takes the tracking time constant at the eight inputs (at most 0.075, 0.168
       and 0.059 us at tt, ss_cold and ff_hot) and the sndr row holds (48.86 to 49.15 dB).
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
     - The logic_bench row (``benches/sar_logic_tb.sv``): short START, START during a
       conversion, TEST changed during a conversion.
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
     - The offset row at ff_hot. The first converter missed it there (0.98 LSB on the worst of
       20 mismatch samples) because the comparator offset drifted between the trim point and the
       corner (design note "Offset after trim missed at ff_hot"). With offset storage the row is
       met at every corner (see AR2).
   * - DR8
     - minor
     - Budgets divided by the nominal array, while cap low gives 19% less and cap high 22% more.
     - Every capacitor budget is worked at the cap corner of its process corner.
     - held_error at ff_hot; conversion at ss_cold.
   * - DR9
     - minor
     - The heads of res_high_po carry no temperature coefficient, so narrow fine units move the
       trim step by -3.1% at 125 C.
     - Every ladder resistor has one width, first 2 um and now 1.41 um, the kit's discrete width
       that its generator draws (design note "Resistors moved to the kit's discrete
       width").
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
     - The logic_bench row: START held past the end of a conversion, and a START raised during
       a conversion and still high at its end. The planted fault
       ``tests/faults/logic_arm_idle.patch`` fails it.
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
     - The logic_bench row: DONE after reset and after a test-mode hold. The logic_reset row:
       no output of the mapped netlist is unknown after reset.
   * - AR1
     - serious
     - A larger preamp pair on TOP goes into triode while tracking a low input, so TOP sees a
       voltage-dependent gate capacitance of hundreds of fF at the hold and tens at the end of
       the search. At ff_hot the input at code 4 gains about 1.9 LSB.
     - The preamp's input INP sits on VTH while the converter tracks and joins TOP only after
       the hold, so every conversion starts and ends with the gate at VTH and its charge
       cancels. The pair stays at 4 um2.
     - The comparator record, charge drawn from TOP against V(TOP); the conversion rows at
       every corner (0.56, 0.43 and 0.42 LSB); model_agreement, 1 LSB at every corner.
   * - AR2
     - serious
     - The drift budget of a larger pair with two gain stages came to a sigma of 0.66 to
       0.94 mV against 0.6 mV, and 2.2 sigma is only the median of the worst of 20 samples.
     - Output offset storage removes the preamp's own offset and drift. The offset budget is
       worked at 3 sigma for the worst of 40 drifting samples.
     - The offset row on 20 mismatch samples at tt, ss_cold and ff_hot: worst 0.090, 0.081 and
       0.098 LSB after trim (CI run on commit eb40f49). The comparator record, drift of the trip point from 1.8 V, 27 C
       to ff_hot and ss_cold on 20 samples: sigma 0.054 and 0.058 mV, worst -0.215 mV, against
       0.4 mV sigma in the budget.
   * - AR3
     - minor
     - A pair eight times larger with its well on its source couples about 13 fC onto VTH when
       its common source moves, 0.9 LSB at the decision.
     - The pair stays small (pfet_01v8_lvt, W = 8 um, L = 0.5 um) with its well on VDD. The
       VTH switch has a half-size dummy on the VTH side.
     - The comparator record, VTH's disturbance at the decision instant.
   * - AR4
     - minor
     - A weak-inversion beta multiplier is PTAT, so 0.8 uA at every corner cannot hold.
     - 0.8 uA at 27 C typical and 1.3 uA at ff_hot. The start-up now turns itself off.
     - The startup bench: 0.50 uA at tt, 0.35 uA at ss_cold, 0.74 uA at ff_hot, start-up
       branch at most 0.004% of the reference current.
   * - AR5
     - minor
     - A core-alone DNL bench that drives the bottom plates from sources hides a slip in a
       drawn driver (a PMOS on VDD instead of VREF).
     - The core's dnl bench drives BP_N as logic inputs through 1 kOhm with 5 ns edges and
       VREF through 1 kOhm, so the drawn drivers switch the plates.
     - The dnl row of signoff/sar_core.toml on the extracted core (0.118, 0.100 and 0.142 LSB).
       A wiring slip in the layout makes LVS fail, and signoff writes no extraction for a
       layout that does not match, so the planted layout fault
       (``tests/faults/core_lsb_unit_plate.patch``) is caught by lvs, not by the dnl row.
   * - AR6
     - minor (partly wrong)
     - The storage capacitor divides the preamp's output by C_s / (C_s + C_L), and two corners
       drift, so a budget at 2.8 sigma is exceeded with 19% odds over 20 samples.
     - Gain of at least 10 at the latch input at ff_hot and every crossing after the division
       (300 fF storage capacitors against about 30 fF of latch input); budget at 3 sigma.
     - Gain at the latch inputs 13.3 at tt, 11.4 at ss_cold and 13.7 at ff_hot (comparator
       bench); the crossings record; the offset row.
   * - AR7
     - serious
     - With the plates back at mid-code TOP sits at VIN, and a joined preamp input brings
       C_in (VTH - VIN) / C_dac, about 1.7 mV at the ends, so held_error fails on a converter
       whose conversions are right.
     - The hold bench keeps the preamp's input switches in their tracking state (INP on VTH,
       the join open), and reads pedestal and droop as a conversion sees them.
     - held_error at every corner (0.35, 0.21 and 0.60 mV) and at the crossings.
   * - AR8
     - serious
     - With a latch input reset to 0.4 V, a preamp saturated by TOP at 0.02 V couples it below
       ground at ff_hot, the NMOS reset switch conducts, and the stored offset moves by about
       2 LSB for every later decision.
     - The latch inputs are reset through transmission gates to 0.4 VDD (five equal diode PMOS,
       each in its own well), because a saturated preamp moves one latch input down by its
       output common mode (0.36 to 0.48 V) and the other up by 0.5 to 1.1 V. The latch has an
       NMOS lvt input pair. A reset level of VDD/2 let the rising input reach 0.13 V above VDD at
       ss_cold. At 0.4 VDD both inputs stay inside the rails at ff_hot and at ff, 125 C, 1.62 V
       (at least 0.25 V to spare with the common-mode damping of CR1), but at ss_cold the rising
       input still peaks 0.126 V above VDD, with the stored offset moved by at most 44 uV. The
       excess is kickback from the latch's precharge onto the floating input, not the preamp's
       swing, and a clamp between dp and dn, a smaller latch pair and a lower reset level did not
       close it. That part is open, in the pending list (design note "Latch input above VDD at
       ss_cold is kickback, not the preamp's swing").
     - The comparator record, TOP at 0 V and 1.2 V for a conversion and a 100 us test-mode
       hold at ff_hot, ss_cold and ff, 125 C, 1.62 V; the conversion rows with both end inputs
       at every corner.
   * - AR9
     - minor
     - The off switch that holds INP on VTH sits between VTH and TOP through the hold. A
       minimum NMOS leaks about 1 nA at ff_hot.
     - The VTH switch is nfet_01v8 W = 0.42 um, L = 1 um, with a half-size dummy on the VTH
       side. At L = 4 um its channel charge kicked VTH by about 1 mV when it opened (design note
       "Channel charge of the VTH switch kicked VTH").
     - The preamp input leaks at most 33 pA from TOP at ff_hot and 1.62 V, TOP at 0 V (15 pA
       through the VTH switch), from an operating point of the preamp with the join closed;
       held_error at ff_hot.
   * - CR1
     - serious
     - The preamp's output common mode rang at about 6 MHz after every trial, 190 to 250 mV
       with each half-cycle about 0.6 of the one before. The loop through the NMOS loads' gates
       at ``cm`` had 12 to 25 degrees of phase margin and 2.8 to 8.2 dB of gain margin.
     - A series RC from ``cm`` to VSS (XRDAMP, about 50 kOhm, and XCDAMP, a 30 um MIM of about
       1.8 pF), which the differential signal does not see (design note "Preamp output common
       mode rang after every trial").
     - ``benches/characterisation.toml`` and ``benches/crossings.toml``, bench cmloop_ac
       (``sarbench/cmloop.py``, the loop broken at ``cm`` on the schematic): at least 70.4
       degrees of phase margin and 16.7 dB of gain margin at the three corners and six
       crossings. The cm_loop_overshoot row of sar_comparator on the extraction: 0, 0 and
       0.019%. The excursion bench and the conversion rows.
   * - CR2
     - serious
     - model_agreement sat at its limit at every corner: two of eight inputs one code apart,
       never traced.
     - convert compares its own eight conversions with the model and prints the residue at the
       last decision from both. The trace found the group weights measured with the preamp's
       input joined to TOP and switched away from VTH, a 0.26% gain error of the model's DAC,
       and at ff_hot the model's noise draw turning two last decisions that sat within 0.04 LSB
       of the threshold. The weights are now taken about VTH with the input on VTH, and the
       eight inputs are converted with the model's noise off (design note "Model one code
       apart from the transistors at two inputs").
     - The model_agreement row (convert.agreement_lsb) and the residue differences that convert
       prints at every corner.
   * - CR4
     - minor
     - The smallest break before make of the comparator's phases, 1.12 ns at ff_hot, had no
       mismatch run.
     - Run on 20 mismatch samples at ff_hot and ss_cold. The order holds on every sample.
     - The comparator record, "Phase sequence": smallest gap 0.96 ns at ff_hot and 1.74 ns at
       ss_cold on the rising edge, 1.66 ns and 6.11 ns on the falling edge.
   * - CR6
     - minor
     - The datasheet called the latch a double-tail latch without saying that the
       specification names a StrongARM, nor why it departs.
     - The README and the datasheet state the departure and its reason: the latch's inputs
       float on the storage capacitors, and a StrongARM's pair draws its channel charge from
       them at every clock edge by more than the signal.
     - The README's opening section and the datasheet's; the design note "Latch inputs kicked
       by the input pair's channel charge" for the reason.
   * - LR1
     - serious
     - The start-up bench read bias device currents by instance name, which signoff renumbers
       in an extracted cell, so bias_startup would fail as soon as the bias was drawn.
     - The start-up bench settles on the bias's own supply current through a bench source, and
       the device currents (start-up branch, leakage, unit current) move to the schematic bench
       bias_branch. The comparator bench checks the bias on VBP instead of the tail's current,
       and the noise bench reads no device current.
     - bias_startup in sar_adc and sar_bias on the extraction (10.45, 12.28 and 10.15 us at tt,
       ss_cold and ff_hot in sar_bias).
   * - LR2
     - serious
     - A capacitor across each half of the strings, the first damping proposed, loads the
       differential outputs and slows the settling after a saturating trial. A clamp for AR8
       that bites at ss_cold conducts at a 3.5 sigma stored offset at ff_hot. A loop cannot be
       broken inside a flat extraction.
     - The damping is at ``cm`` to VSS. The margin is shown on the schematic with the loop
       broken at ``cm``, and the extraction is held to the overshoot of the output common mode
       after a 10% tail step. No clamp was adopted (AR8).
     - The cmloop_ac runs and the cm_loop_overshoot row as in CR1. At ff_hot the gain at the
       latch inputs is 11.3 to 14.2 on 20 mismatch samples, and the error 450 ns after a return
       from a rail at ss_cold is -0.34 to 0.43 mV, as before the damping.
   * - LR3
     - serious
     - With preamp and latch drawn as two cells, the floating nodes OUTP and OUTN would be
       joined in the undrawn analog top, outside every extraction.
     - One cell, sar_comparator, holds both with OUTP and OUTN routed inside as mirror images.
       Its row is the loop's stability, and the offset row stays in the converter on the drawn
       comparator.
     - ``signoff/sar_comparator.toml``; the extraction gives OUTP and OUTN within 2.6 aF of each
       other (doc/layout.md, "Drawn comparator"); the offset row of sar_adc.
   * - LR4
     - serious
     - Drawing the preamp first and adding the damping and a clamp afterwards would break LVS
       and draw the cell twice.
     - The damping was settled on the schematic before drawing, and only the wire estimates
       were removed for LVS. The damping capacitor later went from 31 to 30 um, the MIM
       generator's largest side, a change of one generator call.
     - LVS of sar_comparator, and the loop margins at 30 um in the comparator record.
