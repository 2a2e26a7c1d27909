.. ============================================================================
.. notes.rst -- design failures met on the way, causes and fixes
.. ============================================================================

Pleolum design notes
====================

Each entry is a failure met while building the macro, with its cause and
the fix taken. Section 2 gives the block benches at the corner
crossings, and Section 3 records the attempts at limits that were missed on
the way.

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

   * - The first bias (a separate PMOS copy of I_B into R_DV) took 40 us
       at typical and 48 us at slow for dV to settle within 2 %.
     - Its start-up overshot I_B about six times and the mirror gate
       carried 2.5 pF, with a slow recovery tail.
     - Replaced by a multiplier with R_DV in its own branch and a one-shot
       start-up (0.35 % dV error 32 us after release at typical).
   * - vbp stayed at vdda 32 us after release.
     - One unit diode at 20 nA had to discharge about 1.6 pF of OTA gates.
     - A pull-down on vbp while the start-up node is high.
   * - A standard-Vt cascode on the K side with its gate on VLO put M2 in
       triode, and dV fell to 315 mV.
     - Not enough gate drive above M2's drain.
     - Cascode W=64 L=1 with its gate on vbn.
   * - The macro drew about 14 uA for 4 us after pd_a fell, so its mean
       VDDA current from PD release to DONE was 1.28 uA.
     - The vbp pull went through the single unit diode, and every unit of
       the OTA (about 50 with the boost array) copied its current.
     - The pull is shared by a replica of eight units that a switch
       removes when the start-up ends. Warm-up mean 1.10 uA, conversion
       mean 0.90 uA.
   * - A start-up that injected into VLO left the block in its zero-current
       state.
     - The start-up node fell on VLO before the core had started.
     - Rejected; the core is pulled through RK instead.
   * - Widening M1 to put VLO at 0.40 V raised the unit currents to
       22.1 nA and the conversion current to 1.00 uA.
     - MC1 was scaled to the new M1 by W/L alone.
     - MC1 is W=9.3 L=4, 19.9 nA units at typical.
   * - A cascode tap at 0.25 of R_DV left M2 53 mV of V_DS at slow and a
       0.64 % change of dV over the supply range.
     - The tap sat too low.
     - The tap is at 0.35 of R_DV.
   * - A follower from the header charging VLO left the bias near zero
       current (dV 99 % short at release).
     - Its gate bootstrapped to 2.2 V, then fell before the mirror moved,
       as the start-up that injected into VLO had done.
     - MSB, with its gate on the mirror gate, charges VLO only once the
       mirror conducts.
   * - With K=8 the bias landed between -0.54 % and +0.35 % of final at
       slow for small changes of the start-up.
     - A slow mode of 5 to 7 us, made worse when dips of dV pull the
       cascode tap and squeeze M2.
     - K=16.
   * - Capacitance across R_DV (0.25 to 1 pF) or from VHI to ground
       (0.5 pF), and 1 to 2 pF on VLO, slowed settling or moved the
       start-up's landing by up to 1 %.
     - Both loads sit inside the multiplier's loop.
     - Rejected. VHI and VLO carry only their wiring.
   * - Active current was 0.936 uA at typical (6 % under the limit) and
       1.196 uA at fast. By block the OTA drew 536 nA, the bias 253 nA and
       the comparator 147 nA, and the warm-up averaged 1.28 uA.
     - Every branch follows I_B, which rises 1.28 to 1.31 times from
       typical to fast. In the warm-up the start-up pulls VBP to about
       four unit currents for each OTA unit (RV), and the I_B overshoot
       after it holds VBP 60 to 110 mV low for some 15 us.
     - MC1 from W=9.3 to 6.7 um cuts every vbp and vbn unit by 28 % (19.9
       to 14.2 nA at typical), and RV from 1200 to 2400 um halves the
       start-up's pull. Section 3.6 gives the attempts.
   * - On the drawn bias the warm-up averages 1.048 uA at typical against
       0.946 uA on its schematic, with the same sizes.
     - Not isolated. The extraction puts 239 fF on VLO and about 150 fF
       each on n2 and nr, which slows the loop that settles I_B after the
       start-up lets go.
     - None. The active current is 0.734 uA at typical on the drawn bias.
   * - Once the bias was listed with its layout, the planted rdv_short (a
       patch to the schematic) reached no simulation.
     - Every simulation takes the extraction of a listed layout.
     - The slip is planted in the layout script and the schematic alike
       (RDV2 drawn with 33 of its 39 segments), so LVS still matches and
       conversion_typical reads 90.19 us under it.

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
   * - After the unit current cut the phase margin in reset fell to
       58.0 deg at slow (63.9 deg before).
     - In reset the output drives the 10 pF photodiode through R_IN, and
       the phase dip of that load deepens as the output stage's
       transconductance falls with its current (240 to 170 nA).
     - RZ from 300 to 650 um moves the left-half-plane zero down onto the
       dip. Reset margin at slow is 62.9 deg with GBW and currents
       unchanged. A larger Miller capacitor and moving three tail units to
       the output stage both lowered the margin (Section 3.7).
   * - The stability bench kept R_S at 862 um after the core's R_S moved
       to 1146 um.
     - bench/integrator_loop.spice holds its own copy of the feedback
       network, because the extraction has no place to break the loop.
     - The copy follows the core. The integrating margin at slow reads
       2.3 deg lower with the longer R_S.

1.3 Comparator
^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - Cross-coupled low-Vt loads with a ratio above 1 gave 0.7 to 3 us of
       delay.
     - The off side is driven to vdda and needs about 0.35 V of slow swing
       before the feedback acts.
     - The cross-coupled pair is 0.67 of the diode (set by L), and the
       hysteresis is a small current steered by the output.
   * - No clean trip at ff.
     - A low-Vt pull-up in the output inverter leaked.
     - Standard-Vt pull-up.
   * - 1.9 nA of sleep current at ff, 70 C.
     - The pd_a inverter at L=0.15 leaked.
     - L=1, 0.04 nA.
   * - A current-mirror first-stage load gave 2.8 us of delay and 20 mV of
       kick on VHI.
     - The mirror output swings to the rail and couples into VHI, which has
       a 10 MOhm source.
     - Diode and cross-coupled loads.
   * - Offset sigma 7.2 mV at slow against a 2.5 mV budget.
     - The short low-Vt loads had high transconductance against the pair.
     - Long, narrow loads in strong inversion under a wide pair (Section 3).
   * - Seeded mismatch runs were not repeatable.
     - setseed in the control block does not reach the model's draws.
     - .option seed=N in each run.

1.4 Upper levels and benches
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
   * - make corners at ff, 70 C, 1.5 V gave CODE 185 for a crossing time
       of 104 us, and rst fell after 17 us of warm-up instead of 34.
     - The input bridges had two thresholds. A clock edge that left one
       timestep between them reached the RTL as 0 to x to 1, which Verilog
       counts as two rising edges.
     - One threshold at half of vddd on every input bridge.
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

1.5 Over-range and sleep
^^^^^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - At 2 uA (typical) or 1 uA (slow) the count ran to 4095, and 0.3 to
       1 uA read 2 to 4.
     - The OTA's output sources at most its 240 nA stage current and the
       500 nA boost, so SUM fell below ground, VOUT stayed near -0.5 V and
       the comparator never tripped.
     - The boost gate gb falls only when the first stage is driven far out
       of balance, which is the case where SUM is no longer held. gb drives
       M24 (pfet W=0.42 L=1) in the comparator, which lifts d2 and trips
       TRIP, and M16 latches it. The controller's over-range path then
       gives CODE 0.
   * - gb floated in sleep and decayed from 1.8 V to 1.2 to 1.45 V.
     - Its pull-up MU and pull-down MD are both off in sleep.
     - MG (nfet W=0.42 L=1, gate pd_a) holds gb at 0 V, so the boost is
       armed at every wake-up.
   * - Two controllers in one over-range deck crashed.
     - The d_cosim shim holds one Icarus simulation per ngspice process.
     - The over-range deck runs its five conversions in sequence, with a
       PD pulse between them and the photocurrent stepped in each sleep.
   * - A first over-range deck printed the 1 uA code as the 2 uA code when
       2 uA gave no DONE.
     - A failed measure keeps its old value, and the read time derived
       from it survived.
     - Every per-slot vector is cleared after its slot, so a missing DONE
       voids the run.
   * - Scratch stability runs gave a unity-gain frequency of 495 kHz
       against 507 kHz in signoff.
     - signoff's .spiceinit sets ngbehavior=hsa.
     - Scratch runs copy that .spiceinit.

1.6 Drawn core
^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - LVS kept the pair dummies.
     - Their gates sat on the array's gate net, and only a device with
       every terminal on one net is dropped.
     - Dummies tie gate and diffusion to their supply.
   * - Metal1 spacing faults between stubs of one net.
     - Magic's DRC does not know nets, so a narrow notch of one net is a
       fault.
     - Stubs of one net closer than 0.14 um are bridged.
   * - Via1 spacing faults on one track.
     - Two landing vias of one net within 0.32 um.
     - The second via is left out.
   * - Licon spacing faults at the guard ring's corners.
     - Contacts of the vertical sides ran into those of the horizontal
       sides.
     - The vertical sides stop short of the corners.
   * - The Miller resistor sat 0.525 um or less from N+.
     - It was placed beside an n-tap strip.
     - Moved.
   * - capm.11 faults (MIM to other metal3 under 1.34 um).
     - A via pad sat near the capacitor, and the separate bottom plates
       left a 1.14 um gap.
     - The bottom plates form one metal3 sheet and the via moved.
   * - Cf extracted 5 % large, t_cross 109.1, 111.3 and 110.1 us at
       typical, slow and fast.
     - Magic counts the generator's whole metal4 top plate over the bottom
       plate as wiring, 22 fF per unit.
     - The top plates are contacted on a narrow strip (ccov 10), 4 fF per
       unit.
   * - VHI was kicked 30 mV at reset release.
     - The rst trunk ran beside the vhi trunk.
     - Switching nets are separated from the references by the vss trunk.
   * - LVS shorted the Miller capacitor, and o1 to vss, pd_a and d2.
     - The cz strap crossed the mirrored cell's bottom plate, and the
       Miller resistor's metal2 drop crossed channel tracks.
     - The cell is placed unmirrored and the drop is on metal3.
   * - The script stopped on load.
     - A procedure named units replaced Magic's own command.
     - Renamed.
   * - The ipd label was attached to a via, not to metal.
     - The label sat on the via's centre.
     - It sits on a metal2 tab beside the via.
   * - The comparator delay grew from 2.2 to 3.5 us in the macro at
       typical once the core was extracted, and linearity reached 3.35,
       3.88 and 2.42 % at typical, slow and fast.
     - The comparator's internal nodes carry far more wiring than the
       estimates (x 18 fF, d1 20 fF, d2 22 fF against 2, 3 and 3 fF), and x
       slews on the 40 nA second-stage sink. In the comparator's block
       bench these loads alone move the delay at 5 mV/us from 1.15 to
       1.93 us, x taking 0.6 us of it.
     - A delay-compensation resistor in series with Cf (Section 3.3), and
       shorter comparator wiring (x 14.4 fF, d1 17.3 fF, d2 19.4 fF), worth
       0.2 to 0.4 us of crossing time.
   * - The comparator delay read 142 us on the extracted core.
     - VOUT starts more than 1 V above VHI at time zero, before the clamps
       act, and the measure's hold-off was 1 V.
     - The hold-off is 10 V.
   * - make block read an absolute USE path as a relative one.
     - abspath was applied to the shell's loop variable before the shell
       expanded it.
     - abspath is applied to the list.
   * - Linearity on the extraction rose to 0.82, 1.41 and 1.20 % at
       typical, slow and fast after the unit current cut.
     - The comparator and the loop are slower on less current, and R_S *
       Cf no longer cancelled their constant delay.
     - R_S from 862 to 1146 um (25 segments of 45.84 um), which advances
       every crossing by a further 0.45 to 0.70 us.

1.7 Model and jitter estimate
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The comparator's trip-level run failed at slow, where a measure fell
       out of its interval.
     - The run held rst high so that the OTA followed a ramp on its VLO
       port, and at 1.5 V the input pair has no headroom near VHI.
     - The comparator runs integrate a bench current that steps from 20 nA
       to the current under test 100 mV under VHI, so the comparator sees
       its own driver and VHI.
   * - VOUT read at the trip carried the comparator's own kick.
     - The first stage couples back into VOUT as it switches.
     - The trip level is the straight VOUT line, fitted 60 to 25 mV under
       VHI, extrapolated to the trip time.
   * - One straight line of trip level against ramp rate left 0.7 mV of
       residual over 0.5 to 10 mV/us.
     - The delay falls from about 2.5 to 1.4 us across that range.
     - The model takes the secant between the measured rates on either side
       of the slope (Section 3.5).
   * - A DC sweep of the amplifier took 79 s.
     - Every point of the sweep solves the whole front end.
     - Three operating points and one AC run, 2 s.
   * - Values set by one analysis were gone after the next op, and echo
       printed six digits.
     - ngspice keeps vectors per plot.
     - Values pass between analyses as set variables, and small offsets
       are printed in mV or uV.
   * - The noise deck's spectrum could not be found under the plot name
       noise1.
     - reset and the operating points before .noise number the plots
       differently.
     - The deck steps back from the integrated plot with setplot previous.
   * - .noise stopped with "no AC value" and no convergence.
     - The supply had been named as the input source.
     - A separate reference source with an AC value of 1.

1.8 Controller flow
^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The first routed controller had -12.24 ns of setup slack from TRIP
       to its first synchroniser stage and -11.19 ns from PD.
     - The 10 ns bound on the asynchronous inputs also counted the 20 ns
       input delay given to every port.
     - PD and TRIP get no input delay, so the bound covers the path from
       the port to its first flip-flop alone.
   * - The flow would hand the SDC's 100 ns period to ABC as 100 ps (found
       in the flow's scripts, not in a run).
     - The flow reads the number after -period as picoseconds for ABC.
     - ABC_CLOCK_PERIOD_IN_PS is set in flow/config.mk.

1.9 Sweeps
^^^^^^^^^^

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The first sweep deck printed no code.
     - It read v(vddd) without saving it.
     - vddd is saved.
   * - Dark conversions were voided.
     - The trip measure fails on a dark input, and signoff voids a run
       whose later lines use a failed measure.
     - The measure is preset, the lines after it are guarded, and the sweep
       configuration lists it in may_fail.
   * - The dark conversion timed out.
     - 4.1 ms of simulated time at 1 MHz passed the 30-minute run limit.
     - The sweep benches allow 120 minutes.
   * - The model's column stayed empty.
     - The model is a command bench and writes command.log, not run.log.
     - command.log is read where it exists.
   * - A pass at one corner wrote failed rows for the other two.
     - The merge steps read every corner.
     - They take SWEEP_CORNERS.
   * - The wake record read 0.267 % at reset release where the wake bench
       reads 0.476 %.
     - The echoed release time had six digits, and the rst edge moves the
       error by about 0.1 % in 30 ps.
     - The seven-digit measure lines are used.
   * - The full sweep ended with an error and no failed run.
     - The closing summary took the word "failed" in a header comment for a
       failed row.
     - Only comments with "failed:" count.

1.10 Drawn bias
^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - Thousands of DRC errors on a script that had drawn clean.
     - Magic's load picked up a pleolum_bias.mag left in the run folder and
       painted the new drawing over it.
     - The bias is drawn into a folder emptied first, as `make layout`
       does.
   * - The script stopped with "RV is too long for the corner above the
       NMOS rows" after RV was doubled to 2400 um.
     - The start-up resistors sit in a corner of fixed height, and longer
       segments no longer fit.
     - RV is drawn as 96 segments of 25 um, which widens the block from
       191.8 to 220.7 um.
   * - The planted R_DV short applied only with fuzz once RV changed.
     - Its context held the RV line of the size table.
     - The patch is written against the current script.

2 Corner crossings
------------------

Each block's shortest bench was run once outside CI at the crossings that
the specification's ranges allow, with `make crossings` on this release
(make block with the leaf netlists). The comparator and OTA benches are fed
from a bench bias at the typical unit current (14.2 nA), so their figures
do not move with the passives. The first table gives the comparator and
the amplifier.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Crossing
     - Comparator delay at 10, 5 and 1 mV/us, hysteresis, pair and tail V_DS
     - Over-range force level of gb below VDDA
     - OTA precharge, VOUT - VLO at rst fall, tail and pair V_SD
   * - ss, 1.5 V, 0 C, passives high
     - 1.16, 1.24, 1.27 us, 8.0 mV, 0.29 and 0.19 V
     - set 0.99 V, release 0.95 V
     - 6.5 us, 0.28 mV, 0.57 and 0.34 V
   * - ss, 1.5 V, 0 C, passives low
     - as above
     - as above
     - 6.3 us, 0.28 mV, 0.57 and 0.34 V
   * - ff, 1.5 V, 70 C, passives low
     - 1.26, 1.38, 1.47 us, 8.7 mV, 0.52 and 0.28 V
     - set 0.82 V, release 0.78 V
     - 6.3 us, 0.87 mV, 0.88 and 0.13 V
   * - ff, 1.5 V, 70 C, passives high
     - as above
     - as above
     - 6.4 us, 0.87 mV, 0.88 and 0.13 V
   * - tt, 1.8 V, 70 C, passives high
     - 1.25, 1.37, 1.47 us, 8.6 mV, 0.73 and 0.26 V
     - set 0.84 V, release 0.79 V
     - 6.3 us, 0.32 mV, 1.10 and 0.19 V
   * - tt, 1.8 V, 0 C, passives low
     - 1.18, 1.29, 1.37 us, 7.7 mV, 0.67 and 0.21 V
     - set 0.97 V, release 0.92 V
     - 6.2 us, 0.27 mV, 0.95 and 0.28 V

The reset switch measured 9.1 to 19.3 kOhm over the crossings with its
source at 0.40 V (R_on * Cf at most 0.04 us). The next table gives the bias
block's release bench on its schematic, with errors read 32 us after
release.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Crossing
     - dV, VLO
     - dV error, VLO error
     - Unit line error p, n
     - Sleep current
   * - ss, 1.5 V, 0 C, passives high
     - 441.7 mV, 442.5 mV
     - 0.019 %, 0.008 mV
     - 1.5, 1.8 %
     - 0.021 nA
   * - ss, 1.5 V, 0 C, passives low
     - 444.3 mV, 453.1 mV
     - 0.126 %, 0.078 mV
     - 1.1, 1.2 %
     - 0.021 nA
   * - ff, 1.5 V, 70 C, passives low
     - 561.3 mV, 349.4 mV
     - 0.001 %, 0.001 mV
     - 0.08, 0.09 %
     - 0.13 nA
   * - ff, 1.5 V, 70 C, passives high
     - 557.8 mV, 336.0 mV
     - 0.205 %, 0.194 mV
     - 1.5, 1.7 %
     - 0.13 nA
   * - tt, 1.8 V, 70 C, passives high
     - 558.5 mV, 352.3 mV
     - 0.393 %, 0.380 mV
     - 3.2, 3.5 %
     - 0.10 nA
   * - tt, 1.8 V, 0 C, passives low
     - 445.9 mV, 437.3 mV
     - 0.016 %, 0.012 mV
     - 0.38, 0.44 %
     - 0.027 nA

Every block works at every crossing. The OTA's input pair is tightest at
ff, 1.5 V, 70 C, where it keeps 0.13 V of V_SD (Section 4). The bias is
slowest where the resistors are high and the temperature is 70 C (0.39 %
and 0.38 mV 32 us after release at tt, 1.8 V), inside the wake row's 2 %
but above the 0.2 % aim. Its unit lines settle more slowly there since MC1
was narrowed (3.2 and 3.5 % 32 us after release, against 2.2 and 2.4 %
before), which moves only the amplifier's and comparator's speed at the
reset release, not dV or VLO. With the unit current cut the comparator is
about 0.15 to 0.2 us slower at every crossing, and the precharge of the
photodiode ends within 6.2 to 6.5 us everywhere. In the review of the
delay compensation the linearity bench ran at ss, 1.5 V, 0 C with passives
low (1.56 %) and at ff, 1.5 and 1.95 V, 70 C with passives high (0.20 and
0.06 %), on the first release.

The whole macro, with the extracted core and bias, was also run at 1.5 V
on both supplies, at the three process corners with their passives and at
0 and 70 C (`make corners VDD=1.5` on this release). The table gives the
result of that run.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Crossing time (us)
     - CODE
     - VDDA current (uA)
     - VOUT - VLO (mV)
   * - ss, passives high, 0 C
     - 102.25
     - 102
     - 0.566
     - 0.29
   * - ss, passives high, 70 C
     - 128.96
     - 128
     - 0.676
     - 0.27
   * - tt, 0 C
     - 91.29
     - 91
     - 0.628
     - 0.34
   * - tt, 70 C
     - 114.85
     - 114
     - 0.753
     - 0.62
   * - ff, passives low, 0 C
     - 80.94
     - 80
     - 0.717
     - 0.43
   * - ff, passives low, 70 C
     - 101.96
     - 101
     - 0.858
     - 3.65

The code stays inside 75 to 135 from cap high at 70 C to cap low at 0 C, as
the PTAT law and the cap corners predict, with 5 codes of margin at the
low end. The VDDA current stays under 1 uA at every point (0.858 uA at the
fast, hot point, which drew 1.076 uA before the unit current cut). The
command still ends in make's Error 1, because signoff sim judges every row
of the conversion bench at every point of the sweep, and the 95 to 105 us
window of conversion_typical, set at 1.8 V and 27 C, cannot hold at 0 and
70 C, where the PTAT law puts the crossing time at 91 and 115 us. VOUT -
VLO reaches 3.65 mV at the fast, hot point (Section 4).

Supply steps in the middle of a 10 nA conversion were run on this release
at typical, in copies of the conversion deck with both supplies stepped at
80 us (40 us into the ramp) over 1 us. A step from 1.8 to 1.5 V gives
99.98 us and CODE 99, and a step from 1.8 to 1.95 V gives 100.04 us and
CODE 100, against 100.03 us and CODE 100 with a steady supply.
3 Attempts at limits
--------------------

3.1 Mismatch of the crossing time
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The row asks for sigma over mean of the crossing time at 5 nA of at most
0.0166666 at slow (ss, 1.5 V, 0 C, 30 fixed-seed samples). It was missed
until attempts 8 and 9, and is met in this release. The spread comes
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

   * - 8
     - Bias mirror stacks of 4 x W=3 L=16 (the same gate area as before at
       longer L), the five-high vbp copy stack replaced by one W=3.1 L=6
       device to take about 3 pF off VLO, and a start-up resistor RK of
       1.1 mm.
     - 1.115 % (150 samples). Wake is met at the three corners (VLO 0.30,
       0.27 and 0.19 mV from final 32 us after release). RK from 0.25 to
       1.5 mm was swept first; the slow corner passes only between about
       1.0 and 1.1 mm, so this start-up has little margin at slow.
   * - 9
     - Comparator tail of five units (100 nA) and second stage of two (40
       nA), pair W=4 L=3, loads W=0.42 L=7, cross-coupled W=0.42 L=10.5,
       second-stage device W=0.42 L=4. The offset came mostly from the loads,
       and a larger first-stage current lowers offset and delay together.
     - Offset about 21 % lower on the same seeds (3.38 and 2.61 mV over two
       40-sample runs). Delay 1.05, 1.00 and 1.10 us at typical, slow and
       fast. Linearity 2.24 % worst at slow. Nine other sizings are recorded
       in Section 3.2.

   * - 10
     - Bias with K=16 (M1 and M2 W=40 L=4 units) and VLO at 0.40 V, the PMOS
       mirror unchanged.
     - sigma(dV)/dV 0.870 % over 300 samples (make mc VDD=1.5 CORNER=ss
       TEMP=0, its bias-only part), from 1.118 %. Per-device threshold steps
       on an earlier netlist of the same design (1.003 % over the same
       seeds) gave the PMOS mirror 0.84 %, M1 0.31 %, M2 0.04 % and the
       resistor ratio 0.12 %. A low-Vt mirror gave 1.57 %.
   * - 11
     - The drawn core (extracted) with the bias of attempt 10.
     - 0.011863 over the row's 30 samples (signoff run of
       signoff/pleolum.toml through .ci/run in a fresh clone) and 0.012528
       over 300 samples (make mc VDD=1.5 CORNER=ss TEMP=0).
   * - 12
     - The drawn core and the drawn bias (both extracted), with the unit
       current cut by 28 % (Section 3.6), R_S of 1146 um and RZ of 650 um.
     - 0.015688 over the row's 30 samples (signoff run of
       signoff/pleolum.toml on this release) and 0.012705 over 300 samples
       (make mc VDD=1.5 CORNER=ss TEMP=0, dV sigma 0.96 % of its mean in
       those samples). The bias alone gives sigma(dV)/dV 0.870 % over 300
       samples on its schematic (the same as attempt 10, because the bias
       core is unchanged) and 0.836 % on its extraction (the same deck and
       seeds in a copy, build/extracted/pleolum_bias.spice). The 300-sample
       figure misses the design's aim of 0.0127 by 0.04 % of its value, far
       inside the 4 % standard error of a sigma from 300 samples. The
       30-sample draw of the row landed high on the re-drawn netlist
       (D20), with 6 % margin to the limit.

Attempts 8 and 9 together bring the row to 0.013674 on its 30 samples at
slow (signoff sim, mismatch bench). With the comparator of attempt 3 and the
bias of attempt 8 the same samples give 0.015377.

Analysis of attempts 4 to 7 (per-device threshold steps at slow, 1.22 % in
all) shows that every way of buying PMOS matching lowers the mirror's
transconductance against its gate capacitance, and the inner mirror gate is
the slow node of the wake-up. Attempt 8 kept the mirror's gate area and
lengthened its devices, and unloaded VLO so that the rest of the loop
settles sooner. Its start-up still scales with the mirror gate voltage,
which differs by a factor of two between typical and slow. A start-up
whose pull follows I_B would give the slow corner more margin.

Before the changes of this release the same design gave 0.013737 over 300
samples at slow on the schematic (signoff sim with --samples 300), with
sigma(dV)/dV at 1.00 %. That figure sits above the 0.0127 that a 30-sample
row needs to pass 99 % of re-draws. At fixed bias current and wake-up time
the PMOS mirror's share cannot be bought down much further, since each way
of improving its matching lowers its transconductance against its gate
capacitance.

3.2 Comparator delay
^^^^^^^^^^^^^^^^^^^^

The error budget of the plan allots 0.3 us to the comparator at 10 mV/us.
The comparator trades delay against offset almost one for one at its
current (offset roughly in 1/L of the loads, delay roughly in L^1.5), and
the mismatch row needs the offset. Linearity, which a constant delay bends
by about 1.65 % per microsecond, is met at every corner with the delay
below. The table lists the sizings measured (delay at 10 mV/us at typical,
slow and fast, and offset as a relative figure from per-device threshold
steps on which the chosen design of attempt 3 scores 4.07).

.. list-table::
   :header-rows: 1
   :widths: 8 52 20 20

   * - Variant
     - Sizes changed from attempt 3
     - Delay (us)
     - Offset figure
   * - A
     - pair 4/3, loads 0.42/7, cross-coupled 0.42/10.5
     - 1.06, 1.01, 1.12
     - 3.64
   * - B
     - A with pair 4/4
     - 1.12, 1.08, 1.17
     - 3.64 (kick 5.5 mV)
   * - C
     - pair 4/3, loads 0.42/8, cross-coupled 0.42/12
     - 1.13, 1.07, 1.21
     - 3.37
   * - D
     - chosen: A with 100 nA tail, 40 nA second stage, M11 0.42/4
     - 1.05, 1.00, 1.10
     - 3.53
   * - E
     - D with loads 0.42/8, cross-coupled 0.42/12
     - 1.10, 1.04, 1.17
     - 3.20 (linearity 2.52 % at slow)
   * - F
     - A with cross-coupled L=9 (ratio 0.78)
     - 1.17, 1.15, 1.21
     - 3.64
   * - G
     - E with cross-coupled L=14 (ratio 0.57)
     - 1.08, 1.03, 1.16
     - 3.35 (trip shift 14.5 mV)
   * - H
     - E with M11 0.84/8
     - 1.27, 1.21, 1.35
     - 2.97
   * - I
     - E with cross-coupled L=14, M11 0.63/6
     - 1.19, 1.14, 1.23
     - 3.08
   * - J
     - D with cross-coupled L=12, M11 0.63/6
     - 1.13, 1.10, 1.18
     - 3.40

3.3 Linearity on the extracted core
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The row asks for 1/t over 2 to 20 nA within 3 % of reading of its
straight-line fit at every corner, on the extracted core. The design aims
at 2.1 %.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Change
     - Result
   * - 1
     - The core as first drawn, no delay compensation (signoff sim,
       linearity bench, three corners).
     - 3.35, 3.88 and 2.42 % at typical, slow and fast. Missed at typical
       and slow. Fitting delay = a + b / I to the printed comparator delays
       gives a constant part of 1.7 us, against 0.65 us on the schematic.
   * - 2
     - Comparator block bench with the extracted node loads, to find the
       cause (make block with a loaded copy of its netlist).
     - Delay at 5 mV/us 1.93 us against 1.15 us without the loads. A 6 fF
       x node gives 1.50 us, a second stage at twice the current (M12 of
       four units, M11 L=2, 42 nA more) 1.52 us, and both 1.25 us. Neither
       reaches the 2.1 % aim at slow within the current budget.
   * - 3
     - R_S of 860 kOhm in series with Cf (advance R_S * Cf, 1.72 us at
       typical), drawn, and shorter comparator wiring.
     - 0.15, 0.25 and 0.31 % at typical, slow and fast (signoff sim on the
       extraction), and 1.56 % at the worst crossing of the supply and
       temperature ranges (ss, 1.5 V, 0 C, passives low) in the review of
       the change. Met with margin.

3.4 Bias settling at reset release
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The design aims at dV within 0.2 % of its final value at reset release at
every corner, against the 2 % of the wake row.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Change
     - Result
   * - 1
     - The first cut's start-up with the new bias core.
     - Up to 2.4 % off at release.
   * - 2
     - A start-up whose shut-off follows VLO (MSB, MSN), K=8, swept.
     - Up to 0.54 % off.
   * - 3
     - K=16, cascode tap at 0.35 of R_DV, RK 800 um.
     - Within 0.11 % (dV) and 0.06 mV (VLO) 100 ns before the rst edge at
       every corner and ramp, from re-runs of the wake decks. The wake
       bench reads at the edge and reports 0.13 to 0.54 %, because the
       reset switch's edge kicks VHI by about -4.6 mV.

3.5 Model agreement
^^^^^^^^^^^^^^^^^^^

The row asks for the model's crossing time at 10 nA within 2 % of the
extracted front end at every corner. Each figure is signed, model minus
transistors.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Change
     - Result
   * - 1
     - Comparator from the follower run, one straight line of trip level
       against ramp rate.
     - +0.068 % at typical, +0.458 % at fast. The slow run failed (1.7).
   * - 2
     - The same run, with the secant between measured rates.
     - +0.206 % at typical.
   * - 3
     - Comparator from integrating runs at 0.5, 1, 2, 5 and 10 mV/us, the
       secant, and R_S from the extracted segments (signoff sim of the model
       bench at each corner).
     - +0.116, +0.125 and +0.405 % at typical, slow and fast. Met.

3.6 Active current
^^^^^^^^^^^^^^^^^^

The design aims at a mean VDDA current from PD release to DONE of at most
0.75 uA at typical and 1.0 uA at every corner, so that the fast, hot die
keeps under the limit too. The attempts below are in order. Plain runs are
copies of the conversion deck at typical on the schematic bias; the others
are signoff sim of the conversion bench.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Change
     - Result
   * - 1
     - MC1 W=6.5 um (unit current 27 % lower), plain run.
     - 0.736 uA, comparator delay 3.64 us, crossing 100.52 us.
   * - 2
     - MC1 W=6.2 um, plain run.
     - 0.715 uA. The warm-up still averages 1.06 uA.
   * - 3
     - MSN W=5 to 10 um, so that the start-up lets go sooner.
     - st falls about 0.2 us sooner, with no gain in current. Not taken.
   * - 4
     - RV 1800 and 2400 um with MC1 W=6.2 um, plain runs.
     - 0.691 and 0.677 uA. A wider MR on top gave 0.675 uA. Not taken.
   * - 5
     - MC1 W=7.0 um with RV 2400 um.
     - 0.734, 0.938 and 0.567 uA at typical, fast and slow.
   * - 6
     - MC1 W=6.7 um with RV 2400 um (schematic bias).
     - 0.713, 0.910 and 0.550 uA. Linearity rose to 0.82, 1.41 and
       1.20 %, and the reset margin at slow fell to 58.0 deg.
   * - 7
     - R_S 862 to 1146 um.
     - Linearity 0.14, 0.12 and 0.18 %, mismatch 0.01055 (30 samples).
   * - 8
     - The same sizes on the drawn bias.
     - 0.734, 0.565 and 0.947 uA at typical, slow and fast. Met, with the
       warm-up at 1.048 uA and the conversion at 0.629 uA at typical.

The warm-up is now the larger share of what is left. At typical it still
averages about 1.05 uA for 34.5 us against 0.63 uA while converting,
because of the I_B overshoot after the start-up. A start-up retuned for a
smaller overshoot would be worth about 0.08 uA of the mean, at some risk
to the wake row at slow.

3.7 Phase margin in reset
^^^^^^^^^^^^^^^^^^^^^^^^^

The design aims at 60 deg or more in both states at every corner, against
the 55 deg of the rows. The runs below are the stability bench at slow,
on copies of the deck with R_S still at 862 um, after the unit current
cut (integrating / reset margin, GBW).

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Change
     - Result
   * - 1
     - None (RZ 300 um, CC 9 x 9 um).
     - 64.8 / 57.8 deg, 0.821 MHz.
   * - 2
     - CC 11 x 11 um and 13 x 13 um.
     - 66.2 / 56.8 deg and 68.1 / 55.4 deg. Lowering the GBW pulls the
       reset crossover down onto the dip of the 10 pF load.
   * - 3
     - Three tail units moved to the output stage (MT 8, M6 15).
     - 65.9 / 57.0 deg, 0.593 MHz. With eight tail units the boost sensor
       MD could never trip, so this also disables the precharge boost and
       the over-range flag. Not taken.
   * - 4
     - RZ 420, 540, 600, 650 and 700 um.
     - Reset 59.6, 61.4, 62.3, 63.0 and 63.7 deg, GBW unchanged.
   * - 5
     - RZ 650 um, with the bench's R_S at 1146 um (signoff sim).
     - 66.0 / 65.8, 62.6 / 62.9 and 79.5 / 81.7 deg at typical, slow and
       fast. Met.

4 Open findings
---------------

The items below were found while closing this release and are left for
the next one. No row misses because of them.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Finding
     - Cause
     - Effect now
   * - At fast (ff, 1.95 V, 70 C) the OTA's open-loop gain is 56 dB
       (stability bench), against the plan's 70 dB, and VOUT - VLO at
       reset release reads 3.6 mV (conversion bench, this release).
     - VLO, centred at 0.40 V at typical, falls to 0.35 V at fast, so the
       OTA's input pair keeps only about 0.09 V of V_SD above its NMOS
       loads.
     - A gain error of about 1 % at fast and an offset charge, both
       straight in 1/t. Linearity and conversion are met at fast. The
       first-stage loads need a lower gate voltage.
   * - The rst edge kicks VHI by about -4.6 mV.
     - Coupling of the switching nets into VHI, which has no decoupling
       and a source of several megaohms.
     - It recovers before the trip, and the wake figure reads it at the
       edge.
   * - The integrated noise at the decision is about 1.06 mV rms at
       typical with R_S over 5 kHz to 100 MHz.
     - Review finding R1.
     - Weighted by the comparator's response and the ramp's duration, it
       is 0.85 mV on this release (comparator pole 81 kHz after the unit
       current cut), and the jitter estimate reads 0.170 % against the
       stretch row's 0.2 % (0.161 % before the cut).
   * - At fast the model's loop lag is about 0.3 us short. The VOUT
       intercept grows 0.497 mV/nA on the transistors over 2.5 to 20 nA
       against 0.308 mV/nA in the model.
     - Not found. At release the summing node moves 0.44 mV where the
       amplifier's unity-gain frequency (1.20 MHz) predicts 0.77 mV, while
       the operating points and a step from 10 to 20 nA mid-ramp agree with
       the AC figure. At typical the two agree within 0.03 us.
     - The model reads 0.41 % late at fast, inside the 2 % of the row.
   * - A clock faster than 1.41 MHz reads more than 1 % long at 10 nA
       (1.01 % at 1.54 MHz, 1.90 % at 1.68 MHz, 5.3 % at 2 MHz,
       make sweep-limits on this release). The first release reached
       1.54 MHz.
     - Most likely the warm-up of 32 periods, which shortens with the
       clock, leaves the bias short of its final value at reset release.
       The unit lines settle more slowly since the unit current cut. Not
       tested separately.
     - The datasheet limits the clock to 1.41 MHz. A warm-up counted in
       time rather than periods would lift it.
   * - A photodiode of about 40 pF or more can give a wrong code that
       looks valid: 35 at 43.6 pF and 6 at 47.6 pF for a 10 nA input whose
       code is 100, and no trip at 56.6 pF and above (make sweep-limits
       on this release). At 40 pF the precharge has not finished at reset
       release (VOUT 23 mV above VLO in that run), so the reading depends
       on the clock phase at PD release and can fall far short with a
       valid-looking code.
     - The precharge boost (about 355 nA at typical) cannot charge the
       photodiode to VLO within the 34.5 us warm-up, so the amplifier is
       still slewing with gb low at reset release.
     - The datasheet limits the photodiode to 20 pF, the largest
       capacitance measured at typical with the precharge finished. A
       controller that flagged gb at reset release would turn the wrong
       code into an over-range reading.
   * - The linearity bench's figure moves by about 0.2 % between designs
       that cross within a few nanoseconds of each other.
     - Its transient takes steps of up to 200 ns, and a few crossing times
       jump by 0.12 to 0.14 us with the step. In copies of the deck with
       40 ns steps the fast corner reads about 0.37 % with RZ at either
       300 or 650 um, and typical 0.07 %.
     - The row is met with wide margin. A finer step near the trip would
       cost two to three times the run time.
