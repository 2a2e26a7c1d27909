.. ============================================================================
.. design_review.rst -- findings against the plan and their fixes
.. ============================================================================

Pleolum design review
=====================

1 Findings
----------

The plan was reviewed against the specification before any circuit was
designed, by working concrete cases through it by hand. The table below
keeps each fault that could be shown with its failing case, its severity,
the fix taken into the plan and the bench or run that covers it. The last
column says whether that bench exists in this release.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 17 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - D1
     - A resistor in the reset path leaves I * R on Cf at release, a constant
       advance of 6 to 10 us, which bends 1/t by 8 to 19 % and moves the
       typical crossing time to 93 us.
     - blocks linearity and conversion_typical
     - Plain NMOS reset switch (R_on * Cf at most 0.1 us). R_IN of 100 to
       150 kOhm sits between the IPD pin and the summing node.
     - linearity at three corners; conversion prints vout_minus_vlo_mv
     - yes
   * - D2
     - Cf cannot settle through a reset resistor in warm-up, so VOUT starts
       0.2 to 0.5 V off at slow and CODE reads 2 to 55.
     - blocks conversion
     - Fix of D1, and an OTA output that precharges SUM and IPD in about
       10 us. VOUT - VLO at rst fall at most 2.5 mV at slow.
     - conversion at three corners from a clamped start
     - yes
   * - D3
     - TRIP high in warm-up fills the synchroniser and CODE wraps to 4094,
       so a very bright input reads as dark.
     - functional
     - TRIP synchroniser held clear while rst is high. CODE held at 0 or
       above, and 0 means over range.
     - logic bench (CODE 0 for TRIP high from release, pulses in warm-up
       cycles 30 and 31 ignored, CODE k, 4095 on no trip, PD mid-conversion)
     - yes
   * - D4
     - Standard-Vt PMOS has no headroom at ss, 1.5 V, 0 C, so neither the
       OTA pair at VLO nor diode loads above the comparator pair fit.
     - blocks conversion and linearity at slow
     - pfet_01v8_lvt for the OTA pair and the comparator's first-stage
       loads, kept out of every supply path in sleep.
     - OTA and comparator block benches at slow; mismatch; sleep
     - yes
   * - D5
     - The wake bench had no final value (DONE before the ramp ends, no
       1.5 V crossing behind the source resistance), and conversion could
       pass on a live count.
     - blocks wake rows, or passes them on nothing
     - IPD dark, PD released by a timed edge at ramp * 1.5 / vdd, final
       values over the last 20 us with pd_a checked low. Conversion reads
       CODE at DONE's rising edge and fails without one.
     - wake at three corners and both ramps; conversion
     - yes
   * - D6
     - The extracted core was never simulated, because the core was an
       included SPICE level that no layout replaces.
     - blocks linearity and mismatch as specified
     - Once drawn, pleolum_core is listed with its layout and capacitance
       extraction, and gets its own analog configuration.
     - the drawn core and its configuration
     - no, the core is not drawn yet
   * - D7
     - The PTAT swing and the cap corners spread the crossing time from 80
       to 130 %, which a narrow code window would miss.
     - other
     - Code window 75 to 135 at every corner, 95 to 105 us at typical.
       The PTAT law goes into the datasheet and the model.
     - make corners at cap high and 70 C, cap low and 0 C (design notes,
       Section 2)
     - yes
   * - D8
     - The PMOS copy into R_DV was missing from the mismatch budget and
       adds about 1 % in weak inversion.
     - degrades mismatch margin
     - Bias mirrors and the copy in strong inversion with long channels.
       Start-up lands I_B within 10 %.
     - mismatch; wake at slow; a bias-only 300-sample run
     - mismatch and wake yes; the bias-only run no
   * - D9
     - The current budget left out the reset-state margin and the warm-up
       boost, leaving 0.5 % of margin.
     - degrades active_current margin
     - Second stage 250 nA, boost confined to about 10 us.
     - conversion prints i_vdda_ua at typical
     - yes
   * - D10
     - VHI cannot take decoupling, and VLO drift after rst fall reaches
       VOUT through C_PD / Cf.
     - degrades margin
     - No decoupling on VHI. VLO within 0.2 mV at rst fall.
     - conversion prints vlo_drift_mv and vhi_drift_mv; wake prints
       vlo_error_mv
     - yes
   * - D11
     - The jitter target equalled the stretch limit.
     - other
     - Target 0.5 mV rms at the decision (0.1 %).
     - jitter at typical
     - no, the jitter estimate is not built yet
