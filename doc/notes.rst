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

2 Corner crossings
------------------

Each block's shortest bench was run once outside CI at the crossings the
specification's ranges allow, with `make block` and the leaf netlists of this
release. The comparator bench is fed from a bench bias, so its figures do not
move with the passives. The table gives the main figure of each block.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Crossing
     - Comparator delay at 10 mV/us, hysteresis
     - OTA precharge, VOUT - VLO at rst fall, ramp delay
     - Bias errors 32 us after release: dV, VLO, unit lines
   * - ss, 1.5 V, 0 C, passives high
     - 0.90 us, 6.7 mV
     - 8.5 us, 0.30 mV, 0.34 us
     - 0.08 %, 0.06 mV, 5.6 to 7.2 %
   * - ss, 1.5 V, 0 C, passives low
     - 0.90 us, 6.7 mV
     - 7.9 us, 0.30 mV, 0.32 us
     - 0.13 %, 0.07 mV, 1.1 to 1.5 %
   * - ff, 1.5 V, 70 C, passives low
     - 0.97 us, 8.0 mV
     - 8.1 us, 0.53 mV, 0.33 us
     - 0.14 %, 0.10 mV, 1.8 to 2.2 %
   * - ff, 1.5 V, 70 C, passives high
     - 0.97 us, 8.0 mV
     - 8.9 us, 0.53 mV, 0.34 us
     - 0.80 %, 0.56 mV, 6.4 to 7.8 %
   * - tt, 1.8 V, 70 C, passives high
     - 0.98 us, 7.8 mV
     - 8.5 us, 0.27 mV, 0.33 us
     - 0.87 %, 0.58 mV, 2.7 to 3.0 %
   * - tt, 1.8 V, 0 C, passives low
     - 0.90 us, 6.8 mV
     - 7.7 us, 0.25 mV, 0.27 us
     - 0.24 %, 0.13 mV, 1.0 to 1.2 %

Every block works at every crossing. Two figures are worth noting. The
comparator's delay stays near 0.9 to 1.0 us, three times the 0.3 us that the
error budget allots (Pleolum architecture, Section 4). The unit currents on vbp and vbn are still 6 to
8 % from final 32 us after release where the resistors are high, while I_B,
dV and VLO are within 0.9 %. The unit lines bias only the OTA and the
comparator, whose currents set their speed, not the conversion gain, so the
wake figure of the sign-off (dV, VLO and VHI) does not include them. The
reset switch measured 9.9 to 23.6 kOhm over the crossings (R_on * Cf at most
0.054 us).

3 Attempts at missed limits
---------------------------

3.1 Mismatch of the crossing time
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The row asks for sigma over mean of the crossing time at 5 nA of at most
0.0166666 at slow (ss, 1.5 V, 0 C, 30 fixed-seed samples). The spread comes
from dV in the bias block, from the comparator's offset and from the OTA's
offset. The attempts below are given in order, each with the run that
measured it. Bias-only figures are sigma(dV)/dV at slow from seeded
mismatch runs of the bias block alone (mc_mm_switch=1).

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Change
     - Result
   * - 1
     - First bias cut: weak-inversion multiplier with a separate PMOS copy of
       I_B into R_DV, mirrors in strong inversion.
     - sigma(dV)/dV 2.13 % (200 samples). With the comparator's and OTA's
       budget terms the macro would reach about 7 % at 3 sigma. Replaced.
   * - 2
     - Bias with R_DV in the multiplier's own branch, so no copy stage sits
       between I_B and dV, and a cascode on the K side.
     - 1.30 % (200 samples). After the vbp and vbn unit lines were added,
       1.44 % (150 samples), with the PMOS mirror giving 1.06 % of it.
   * - 3
     - Comparator rework: long, narrow low-Vt loads in strong inversion
       under a wide pair in weak inversion, feedback ratio set by L.
     - Offset 7.2 mV to 3.37 mV sigma at slow (160 samples), delay 0.68 to
       0.93 us at typical. Macro row: 0.016696 over 30 samples
       (signoff run signoff/pleolum.toml), missed by 0.2 %.
   * - 4
     - Bias PMOS mirror stacks of four units (W=4 L=16) instead of three.
     - 1.126 %, but the inner mirror gate settles slower: dV 2.04 % and VLO
       1.09 mV from final 32 us after release at typical, so the wake row
       fails. A larger start-up resistor (RK of 1.5 mm) fixes typical and
       leaves slow 17.6 % off. RK from 0.25 to 2.5 mm meets no corner set.
   * - 5
     - Bias mirror stacks of 5 x W=6 L=16 and 6 x W=8 L=16.
     - 1.03 % and 0.89 %. The first leaves dV 10 to 14 % off at release;
       the second was not run through wake.
   * - 6
     - Bias mirror at the same area in stronger inversion (3 x W=3 L=20).
     - 1.295 %. dV passes wake but VLO is 0.46 mV off at typical.
   * - 7
     - Wider M1, M2 and vbp copy stack (W=24).
     - Estimated 0.94 % with attempt 4, but alone it rings slowly at slow
       (dV 8.6 % off at release) and moves dV by 2.3 %.

Analysis of attempts 4 to 7 (per-device threshold steps at slow, 1.22 % in
all) shows that every way of buying PMOS matching lowers the mirror's
transconductance against its gate capacitance, and the inner mirror gate is
the slow node of the wake-up. A start-up whose pull follows I_B instead of
the mirror gate voltage is the open route.
