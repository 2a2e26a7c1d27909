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
       cycles 30 and 31 ignored, CODE k, 4095 on no trip, a PD pulse in
       each of SLEEP, WARMUP, CONVERT and FINISH); planted faults
       trip_sync_not_cleared and warmup_one_cycle_short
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
     - pleolum_core is listed with its layout and capacitance extraction,
       and has its own analog configuration.
     - report of signoff/pleolum_core.toml (pleolum_core.wiring_fF); the
       run netlists of linearity and mismatch hold the extraction
     - yes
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
     - mismatch; wake at slow; a bias-only 300-sample run (make mc)
     - yes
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
     - yes; the estimate reads 0.80 mV (0.161 %), over the target and
       under the stretch limit

2 Review of the first cut
-------------------------

The first cut was reviewed by reading its netlists, benches and controller,
by running the whole sign-off in a fresh clone, and by converting cases
outside the benches at typical and slow. Each fault below was shown by
simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 17 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - D12
     - At 2 uA (typical) or 1 uA (slow) the integrator cannot source the
       photocurrent, VOUT stays near -0.5 V after reset release, TRIP never
       rises and CODE reads 4095. At 0.3 to 1 uA it read 2 to 4.
     - functional
     - The OTA's boost gate gb falls only when the integrator cannot hold
       SUM. It drives M24 in the comparator, which forces TRIP high, and
       the controller's over-range path gives CODE 0. MG holds gb low in
       sleep (D16).
     - overrange bench and row at every corner (0.2, 0.5, 1 and 2 uA
       against the 20 nA code)
     - yes
   * - D13
     - The comparator decides 2.4 us after VOUT passes VHI in the macro,
       against 1.0 to 1.1 us in its block bench.
     - degrades linearity margin
     - The delay is printed where it acts. Most of it is the static trip
       point 7.5 mV above VHI, a threshold offset that scales with 1/I and
       keeps 1/t straight. The true delay is 1.05 to 1.23 us from 10 to
       1 mV/us at typical.
     - conversion prints comp_delay_us, linearity comp_delay_max_us and
       comp_delay_min_us, the comparator block bench delay_us, delay_5_us
       and delay_1_us
     - yes
   * - D14
     - VLO is 463 mV at typical against the 0.4 V photodiode bias, and
       t_cross 103.4 us is 1.6 us inside its limit before extraction.
     - other
     - The bias core's diode and pair are W=40 L=4 units with K=16 and R_B
       of 987 um, which put VLO at 403 mV at typical. R_DV is trimmed for
       t_cross at 100 us on the four-unit Cf.
     - conversion prints vlo_mv, dv_mv and t_cross_us at every corner
     - yes
   * - D15
     - dV grows 0.64 % from reset release to the trip at slow, which lands
       in the linearity of the worst corner.
     - degrades linearity margin
     - K=16, the cascode gate on a tap of R_DV, and a start-up whose
       shut-off follows the final VLO. 100 ns before the rst edge the bias
       is within 0.11 % (dV) and 0.06 mV (VLO) of final at every corner and
       ramp. The wake bench reads at the edge, where the switch's kick on
       VHI (about -4.6 mV) adds to it.
     - conversion prints dv_drift_pct; wake at slow on both ramps
     - yes
   * - D16
     - The OTA's boost gate floats in sleep, so the boost starts each
       wake-up from an undefined level.
     - minor
     - MG (nfet W=0.42 L=1, gate pd_a) holds gb at 0 V in sleep.
     - sleep; conversion
     - yes
   * - D22
     - The benches summed the twelve bit voltages and rounded, which reads
       a true 4095 as 4094 when the outputs sit 0.2 mV below VDDD.
     - hides a functional fault
     - Each bit is compared with half of VDDD before the sum.
     - conversion and overrange read CODE bit by bit
     - yes

3 Review of the plan for the drawn core
---------------------------------------

The plan for drawing the core was read against the sign-off rules and the
PDK's files before the layout was started.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 17 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - D17
     - LVS of the drawn core fails on the 17 estimated wire-load capacitors
       that flattening brings in, while deleting them strips the loads from
       the schematic stability rows.
     - blocks the core's LVS
     - Every wire load in the leaf schematics carries lvs_ignore=open. The
       core's LVS netlist is made with lvs_ignore set, and the stability
       bench includes the loaded leaf netlists itself. The core's own wire
       loads were removed once it was drawn.
     - lvs of signoff/pleolum_core.toml; stability on the schematic
     - yes
   * - D18
     - The MIM generator clamps a side to 30 um, so one 31.6 um plate is
       drawn 9.9 % short, and a unit array adds a perimeter term that
       moves with the cap corner.
     - degrades conversion_typical margin; blocks model_agreement
     - Cf is four units of 15.66 um, drawn and simulated as the same four
       instances, and t_cross is centred on that array.
     - conversion_typical on the extraction; model_agreement
     - yes
   * - D19
     - A Cf changed in the schematic only touches the LVS view once the core
       is extracted, and swapped pair devices pass LVS and mismatch.
     - fails the faults check
     - The layout fault is one that LVS sees. The model-moving circuit
       fault goes into the bias, which stays a schematic.
     - faults check of both configurations
     - yes: cf_top_via_missing, caught by LVS, and rdv_short (R_DV 10 %
       short in the bias), which moves the model's dV and is caught by
       conversion_typical
   * - D20
     - 30 samples give sigma/mean a 13 % standard error, and every re-draw
       of the core changes the fixed-seed draws.
     - puts a binding row at risk
     - make mc runs 300 samples of the 5 nA crossing time at slow on the
       extracted core, and the design aims at sigma/mean 0.0127 there.
     - make mc, recorded in the design notes
     - yes
   * - D21
     - A row that holds the schematic bias or the kit's buffer reads "on
       the schematic" even with the core extracted.
     - other
     - The kit's buffer is simulated from its extracted layout (parasitics
       "c"). The results table says which blocks are extracted, and each
       run's netlist is the evidence.
     - README results table; run netlists
     - yes

4 Review of the delay compensation
----------------------------------

On the first extraction of the core the comparator's constant delay and
the loop lag came to about 2.2 us at typical, 2.6 us at slow and 1.6 us at
fast, and linearity reached 3.35, 3.88 and 2.42 %. A resistor R_S in
series with Cf (between the summing node and the top plates) makes VOUT
step by I * R_S at reset release, which advances every crossing by
R_S * Cf and cancels most of that delay. This change to the architecture
was reviewed by working its cases on the extraction (R_S added by hand to
the extracted netlist) and on the schematic, at the three corners and at
the crossings of the supply and temperature ranges. The review found the
faults below. What held: linearity 0.49, 0.74 and 0.53 % at typical, slow
and fast, and 1.56 % at the worst crossing (ss, 1.5 V, 0 C, passives
low), over-range at slow with 48 codes of margin, no false over-range at
reset release, and phase margins of at least 60 deg at every crossing run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 17 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R1
     - Integrated noise at the decision rises from 0.70 to 1.06 mV rms at
       typical (.noise on the stability loop, 5 kHz to 100 MHz), 0.21 % of
       dV, just over the jitter stretch limit. Above about 100 kHz the
       feedback is resistive, so the OTA's noise gain stays near
       1 + R_S / R_IN.
     - weakens the jitter stretch row (gates nothing)
     - None. The jitter estimate is built on the circuit with R_S and
       weights the noise by the comparator's response; it reads 0.161 %.
       The OTA's input noise is the lever if it must fall.
     - jitter at typical
     - yes
   * - R2
     - A model without the -R_S * Cf term is 2.0 % off at slow and 1.7 %
       off at typical, the whole model agreement allowance.
     - blocks model_agreement
     - The model subtracts R_S * Cf with R_S taken from the simulated
       netlist at each corner (the 25 extracted segments, 882 kOhm at
       typical).
     - model_agreement at every corner
     - yes
   * - R3
     - The netlist's comment said 800 kOhm and 1.6 us, where the PDK
       simulates 859 kOhm (0.326 um effective width) and 1.72 us.
     - minor
     - The comment gives the simulated value and its corners.
     - the core's netlist
     - yes
   * - R4
     - Until R_S was drawn, LVS of the core failed and the extraction
       simulated in the macro had no R_S.
     - blocks CI
     - R_S is drawn (862 um in 25 segments).
     - lvs of signoff/pleolum_core.toml; linearity on the extraction
     - yes
   * - R5
     - Outside signoff, m=1 on the R_S instance changed the bias start-up
       at slow (dV 2.4 % short at reset release), because plain ngspice
       runs without the hsa mode.
     - low; a trap for the model's block runs
     - m and mult are left off the core's resistor instances.
     - the core's netlist
     - yes

5 Review of the first release
-----------------------------

The first release was reviewed by running its CI in a fresh clone with an
empty HOME, by re-running the 10 nA conversion at typical with its
waveforms saved, by converting cases outside the benches on the extracted
core at typical, slow and fast, and by splitting the VDDA current by block
in a copy of the conversion deck. The table gives the findings and the run
that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 17 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - D23
     - VHI has no decoupling. The rst edge kicks it by about -4 mV, and
       in the last 25 us before a trip at 10 nA it rises by about 0.8 mV,
       which the conversion bench reads as a dV drift of 0.36 %. The rise
       is the comparator's input capacitance drawing a displacement
       current through R_DV. It is proportional to the ramp's slope, so
       it acts as a constant delay of about R_DV * C_in.
     - none
     - No change to the circuit, because R_S * Cf and the model's
       measured comparator delay already take up a constant delay, and a
       capacitor slow enough to filter the rise would fail the wake row.
       On the drawn bias at typical (10 nA conversion deck with VHI read
       at points) VHI holds 891.25 to 891.29 mV from 5 to 60 us after
       reset release and reads 892.23 mV 2 us before the trip, a rise of
       0.95 mV, or 0.19 us at the ramp's 5 mV/us.
     - conversion prints dv_drift_pct and vhi_drift_mv
     - yes
   * - D24
     - Active current is 0.936 uA at typical (6 % margin) and 1.196 uA at
       fast. Every branch scales with I_B, which rises 1.28 to 1.31 times
       from typical to fast, so a figure of 0.8 uA at typical would still
       exceed 1.0 uA at fast. `make corners VDD=1.5` fails on 1.076 uA at
       ff, 70 C, 1.5 V.
     - degrades margin, exceeds 1 uA at fast
     - The current of every vbp and vbn unit is cut by 28 % (MC1 W from
       9.3 to 6.7 um), and the start-up's pull on VBP is halved (RV from
       1200 to 2400 um). R_S grows from 862 to 1146 um to keep cancelling
       the slower comparator's delay, and RZ from 300 to 650 um to keep
       60 deg of reset margin at slow. On the drawn blocks the mean is
       0.735, 0.566 and 0.948 uA at typical, slow and fast, and 0.858 uA
       at ff, 70 C, 1.5 V (`make corners VDD=1.5`).
     - conversion prints i_vdda_ua, i_warmup_ua and i_convert_ua at every
       corner; row active_current_corners
     - yes
   * - D25
     - Once pleolum_bias is listed with its layout, the planted rdv_short
       (a patch to the bias schematic alone) reaches only the LVS view
       and no simulation.
     - makes a check uncatchable
     - The slip is planted in the schematic and in layout/pleolum_bias.tcl
       alike (RDV2 drawn with 33 of its 39 segments), so LVS still
       matches and the extraction, the model and the crossing time move
       together. conversion_typical reads 90.19 us under it.
     - faults check of signoff/pleolum.toml
     - yes
   * - D29
     - The datasheet offered its photodiode and clock limits, searched one
       at a time at typical, as holding together and at every corner.
     - misleads users
     - Limits qualified; 40 pF withdrawn.
     - no bench: the searches run at typical
     - no

6 Review of the plan for the second release
-------------------------------------------

The plan for drawing the rest of the macro and adding the dark-reference
channel was reviewed against the specification and the built first
release. Its findings D23 and D24 are in Section 5. The others belong to
steps after the bias block and are kept here with the tests that will
cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 17 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - D26
     - A dark reference cannot trip. Cf * dV is about 1 pC, so with a
       4,095 us count any current under 0.244 nA reads 4095, and the bench
       photodiode's 50 pA would need 20 ms. A background row built on a
       dark reference has no crossing time.
     - blocks the background row
     - A low-light range that advances the count once every 16 clock
       periods (full scale 65.5 ms, floor 15 pA). CI rows use conversions
       that trip within 250 us, and low-light readings are sweep records.
     - channel_match and background rows, the logic bench, a low-light
       sweep record
     - no, comes with the dark-reference channel
   * - D27
     - The whole macro's LVS view as first drafted cannot match: the top
       level holds ideal wire loads and the XSPICE controller, the flow
       adds port buffers of its own, and its netlist has no supply pins.
     - blocks the top cell's LVS
     - The view is built from the leaves' LVS netlists and the flow's
       netlist with supply pins, holding exactly the hardened block's
       buffers.
     - lvs of the top cell's configuration
     - no, comes with the drawn macro
   * - D28
     - The whole-macro bench adds about 2,600 standard-cell transistors,
       so one conversion takes roughly 7 to 13 minutes a corner.
     - CI time
     - The bench ends at DONE and saves only what it measures, its time is
       measured at slow first, and CI runs the configurations side by
       side.
     - CI time in a fresh clone
     - no, comes with the drawn macro
