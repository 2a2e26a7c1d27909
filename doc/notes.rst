.. ============================================================================
.. notes.rst -- design failures met on the way, causes and fixes
.. ============================================================================

Pleolum design notes
====================

Each entry is a failure met while building the first cut, with its cause
and the fix taken. Attempts at a limit that is still missed are recorded in
Section 2.

1 Failures and fixes
--------------------

1.1 Bias generator
^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - ngspice aborts on the long bias devices with "Pclm not positive".
     - Narrow long devices (nfet W=0.42 L=20 at ss, pfet W=0.52 and 0.55
       at L=18 at ff) fall in model bins that break at those corners.
     - Long devices are W=1.47 or wider.
   * - Devices longer than 20 um have no model.
     - The kit's nfet_01v8 and pfet_01v8 bins stop at L = 20 um.
     - Long channels are series stacks of devices of at most 20 um.
   * - A two-high series stack of unit NMOS as the vbn diode gave 47 nA in
       a unit copy instead of 20 nA.
     - A series stack does not behave as one longer device in the model.
     - vbn is a single unit diode.
   * - The vbn copy gave 28 nA instead of 20 nA.
     - Its W=0.73 devices fell in another model bin than the mirror's
       W=1.47 diode.
     - The copy uses the diode's width, four in series.
   * - Start-up deadlocked when it injected into the pair's gate node.
     - The cascode gate (vbn) stayed low, so no current could flow.
     - The start-up pulls the PMOS mirror gate (vpc) down instead.
   * - I_B overshot to about 9 times its final value on wake.
     - The start-up pulled vpc too far before its sense device reacted.
     - Less mirror gate area, and a one-shot start-up.
   * - res_high_po_0p35 has no model in the kit's combined library that
       the benches load.
     - The fixed-width subcircuits live in a file the corner decks do not
       include.
     - Resistors are sky130_fd_pr__res_high_po with w=0.35.

1.2 Integrator amplifier
^^^^^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The first loop gain crossed at 26 kHz, not near 550 kHz.
     - The tail gave 32 nA instead of 220 nA. One pfet W=5.5 L=8 copies
       1.6 units of a W=0.5 L=8 diode, not 11, because the narrow unit
       sits in another model bin. With nf=11 the ratio moves from 5.3 to
       16.4 over the corners.
     - Every bias copy is an array of separate unit instances, which match
       at every corner.
   * - The precharge boost never fired after the mirror was resized.
     - The sensor's ratio to the mirror crossed device widths.
     - The sensor is one unit of the mirror's own array.
   * - Offset sigma was 2.09 mV (60 samples) against the 2 mV budget.
     - The W=2 L=5 mirror contributed too much.
     - A mirror of W=0.5 L=8 units and a smaller second-stage device give
       1.81 mV over 200 samples at slow.
   * - A deck parameter named ln broke the stability bench.
     - ln is ngspice's natural logarithm.
     - Renamed.

1.3 Upper levels and benches
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The conversion bench took the comparator's trip in warm-up as the
       crossing, a negative crossing time.
     - The measure found the first rising edge of TRIP from time zero.
     - The crossing is the first trip after rst falls. A trip in warm-up
       is the controller's over-range case.
   * - ngspice has no round().
     - Not a function of its control language.
     - CODE is floor(level / vddd + 0.5).
   * - The wake bench on the 1 ms ramp was voided by "time reversal in
       Icarus Shim VPI" at a clock edge.
     - The controller was compiled with 1 ps precision, and the d_cosim shim
       reports any step back of more than one tick. ngspice rejects analog
       steps near the clock edges and steps back by a fraction of a
       nanosecond.
     - The controller and its wrapper use a 1 ns time precision, so such
       steps fall inside one tick.
   * - At time zero the operating point was found with pd_a and rst low,
       so the integrator starts saturated and IPD below ground.
     - d_cosim outputs are 0 until the RTL has run, and PD's asynchronous
       set reaches them only at the first event.
     - None needed: PD is held for 5 us in every bench, and the clamps have
       the analog at rest well before PD is released.
   * - VOUT - VLO at rst fall read -11 mV while the waveform showed 0.26 mV
       before the edge.
     - The measure was taken at the edge, inside the switch's charge
       injection.
     - The start error is read 100 ns ahead of the rst edge. The injection
       stays in the crossing time.
