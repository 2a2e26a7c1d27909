.. ============================================================================
.. datasheet.rst -- Pleolum photocurrent-to-time converter datasheet
.. ============================================================================

Pleolum photocurrent-to-time converter
======================================

1 Description
-------------

Pleolum is a SKY130 hard macro that converts a photodiode current of 2 to
20 nA into a crossing time and a 12-bit code. It draws under 1 uA from the
analog supply while it converts and a fraction of a nanoampere while powered
down, so a battery-powered smoke, turbidity or flame sensor can wake it,
take one sample and power it down again.

The photocurrent is integrated on a 2 pF MIM feedback capacitor Cf by a
two-stage Miller amplifier that holds the photodiode at VLO (about 0.40 V).
The output VOUT ramps from VLO until a continuous-time comparator with
internal hysteresis trips at VHI, dV = VHI - VLO higher. A controller counts
the clock from the integrator's reset release to the trip and latches the
count as CODE, then powers the analog blocks down.

dV is set by a beta-multiplier bias and is proportional to absolute
temperature, so the crossing time follows

.. math::

   t_{cross} \approx \frac{C_f \, dV(T)}{I_{PD}}, \qquad
   dV(T) = \frac{R_{DV}}{R_B} \, n \, \frac{kT}{q} \ln K

with no dependence on the supply or on the resistor corner. A resistor R_S
in series with Cf makes VOUT step by I * R_S at reset release. That advances
every crossing by R_S * Cf and cancels most of the comparator's and the
loop's constant delay, which would otherwise bend 1/t.

.. code-block:: text

               +------------------------ reset switch (rst) -------------------+
               |                                                               |
    IPD --R_IN-+ SUM --R_S-- Cf 2 pF ------------------------------------------+
               |                                                               |
               +--[- amplifier ]-------------------- VOUT ---------------------+--[+ comparator ]-- TRIP
       VLO --------[+          ]--- gb (over range) ------------------------------> force        |
                                                                    VHI -----[-              ]     v
    bias: beta multiplier, dV branch, start-up --> VBP VBN VLO VHI             controller: CLK, PD
                                                                               --> DONE, CODE[11:0]

2 Pins
------

The macro has the pins below. Inputs and outputs of the controller are
buffered by sky130_fd_sc_hd__buf_1 cells on VDDD.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Description
   * - vdda
     - supply
     - analog supply, 1.5 to 1.95 V
   * - vddd
     - supply
     - digital supply, at the voltage of vdda
   * - vss
     - ground
     - common ground and substrate
   * - ipd
     - analog
     - photodiode cathode, held at VLO while converting; the anode goes to vss
   * - clk
     - input
     - conversion clock, 1 MHz nominal
   * - pd
     - input
     - power-down, active high, asynchronous assert
   * - done
     - output
     - high once CODE is valid, until pd is asserted
   * - code[11:0]
     - output
     - clock periods from reset release to the trip, binary

3 Operating conditions
----------------------

The macro meets the characteristics of Section 4 within the conditions
below. The photodiode capacitance and the clock range are the limits within
which a 10 nA conversion still reads within 1 % at typical, each with the
other condition at its typical value (10 pF, 1 MHz), measured by the limit
searches of `make sweep` on this release (`make sweep-limits`,
doc/results/limits_summary.csv).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - analog supply vdda
     - 1.5
     - 1.8
     - 1.95
     - V
   * - digital supply vddd
     - 
     - vdda
     - 
     - V
   * - junction temperature
     - 0
     - 27
     - 70
     - C
   * - photocurrent, linear range
     - 2
     - 
     - 20
     - nA
   * - photodiode capacitance, typical corner, 1 MHz clock
     - 
     - 10
     - 20
     - pF
   * - photodiode dark current
     - 
     - 0.05
     - 
     - nA
   * - clock frequency, typical corner, 10 pF photodiode
     - 0.0101
     - 1
     - 1.41
     - MHz
   * - clock edges (bench: 1 kOhm source, 5 ns edges)
     - 
     - 5
     - 
     - ns

The photodiode capacitance was searched upward from 10 pF in whole-macro
conversions at 10 nA, typical. The reading is 0.80 % long at 20 pF. At
40 pF the precharge has not finished at reset release (VOUT 23 mV above VLO
in that run), so the reading depends on the clock phase at PD release and
can fall far short with a valid-looking code: the search read a code of 35
at 43.6 pF and 6 at 47.6 pF for a code of 100, and no trip at 56.6 pF and
above. The precharge boost (25 bias units, about 355 nA at typical) cannot
charge a photodiode of about 40 pF to VLO within the 34.5 us warm-up. The
maximum is therefore set at 20 pF, the largest capacitance measured at
typical with the precharge finished. The two limits do not combine, since a
20 pF photodiode with a 1.41 MHz clock reads more than 1 % long at typical,
and away from typical each alone reads more than 1 % long (a 20 pF
photodiode at slow and at fast, a 1.41 MHz clock at slow). Those cases, and
the dependence on the clock phase at 40 pF, come from whole-macro
conversions outside `make sweep`, whose limit searches walk one condition
at a time at typical with one PD timing.

The clock was searched down and up from 1 MHz in the same way. A reading
counts as within 1 % when the crossing time is within 1 % of the 1 MHz
reference and CODE / f_clk is within 1 % of the crossing time plus one
clock period, the controller's quantization. The crossing time does not
depend on the clock below 1 MHz, so the lower limit, 10.1 kHz, is where a
100 us crossing still gives one count, and in practice the clock is chosen
for resolution: one count is 1 / (t_cross f_clk) of the reading. Above
1 MHz the crossing time reads 0.52 % long at 1.41 MHz and 1.01 % long at
1.54 MHz, so 1.41 MHz is the upper limit. The likely cause is the shorter
warm-up of 32 periods, in which the bias has less time to settle before
the reset release; that was not tested separately.


4 Electrical characteristics
----------------------------

The figures below hold within the operating conditions, with the bench
photodiode (10 pF, 50 pA dark) and a 1 MHz clock unless a condition says
otherwise. Typical is tt, 1.8 V, 27 C; slow is ss, 1.5 V, 0 C with resistors
and capacitors high; fast is ff, 1.95 V, 70 C with resistors and capacitors
low. The Run column names the run that made each figure.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - Command
   * - S
     - `signoff run signoff/pleolum.toml` through `.ci/run` in a fresh clone of
       this release
   * - M
     - `make mc VDD=1.5 CORNER=ss TEMP=0` on this release (doc/notes.rst,
       Section 3.1)
   * - K
     - `make corners VDD=1.5` on this release (doc/notes.rst, Section 2)
   * - W
     - `make sweep` of the first release, whose linearity, mismatch,
       temperature and wake records are in doc/results. That design had
       the bias as a schematic, 28 % more current in every bias unit and a
       shorter R_S. Those records were not re-run on this release, while
       the limit and over-range records of Sections 3 and 7 were.

The Source column says what was simulated. "Extracted core and bias" is the
capacitance extraction of both drawn blocks with the kit's extracted
buffers and the controller's RTL. "Extracted core" in a row of run W is the
first release's drawn core with its bias block as a transistor schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 22 8 8 8 6 6 20

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Run
     - Source
   * - crossing time t_cross
     - 10 nA, typical
     - 
     - 100.03
     - 
     - us
     - S
     - extracted core and bias
   * - crossing time t_cross
     - 10 nA, slow, typical, fast
     - 100.03
     - 
     - 102.25
     - us
     - S
     - extracted core and bias
   * - crossing time t_cross
     - 10 nA, tt, 0 to 70 C, 1.5 and 1.95 V
     - 90.96
     - 
     - 114.42
     - us
     - W
     - extracted core
   * - CODE
     - 10 nA, 1 MHz, slow, typical, fast
     - 100
     - 100
     - 102
     - 
     - S
     - extracted core and bias
   * - CODE
     - 10 nA, 1 MHz, ss, tt, ff at 0 and 70 C, 1.5 V
     - 80
     - 
     - 128
     - 
     - K
     - extracted core and bias
   * - dV = VHI - VLO
     - typical
     - 
     - 486.0
     - 
     - mV
     - S
     - extracted bias
   * - VLO
     - slow, typical, fast
     - 349.1
     - 402.7
     - 442.4
     - mV
     - S
     - extracted bias
   * - 1/t linearity, worst point
     - 2 to 20 nA, slow, typical, fast
     - 
     - 0.20
     - 0.41
     - %
     - S
     - extracted core and bias
   * - 1/t linearity, worst point
     - 2 to 20 nA, 15 log-spaced points, slow, typical, fast
     - 
     - 0.22
     - 0.49
     - %
     - W
     - extracted core
   * - 1/t at 1 nA off the 2 to 20 nA line
     - slow, typical, fast
     - 
     - 0.97
     - 1.87
     - %
     - W
     - extracted core
   * - 1/CODE linearity, worst point
     - 1 to 20 nA, 1 MHz, slow, typical, fast
     - 
     - 0.60
     - 0.79
     - %
     - S
     - model
   * - sigma / mean of t_cross
     - 5 nA, slow, 30 samples
     - 
     - 
     - 0.01569
     - 
     - S
     - extracted core and bias
   * - sigma / mean of t_cross
     - 5 nA, slow, 300 samples
     - 
     - 
     - 0.01271
     - 
     - M
     - extracted core and bias
   * - rms jitter of t_cross
     - 10 nA, typical, estimate from .noise
     - 
     - 0.170
     - 
     - %
     - S
     - schematic leaves, model
   * - VDDA current, PD release to DONE
     - 10 nA, typical
     - 
     - 0.735
     - 
     - uA
     - S
     - extracted core and bias
   * - VDDA current, PD release to DONE
     - 10 nA, slow, fast
     - 0.566
     - 
     - 0.948
     - uA
     - S
     - extracted core and bias
   * - VDDA current, powered down
     - fast
     - 
     - 0.38
     - 
     - nA
     - S
     - extracted core and bias
   * - reset release after PD falls
     - 10 us and 1 ms supply ramps, every corner
     - 34.17
     - 
     - 34.81
     - us
     - S
     - extracted core and bias
   * - bias error at reset release
     - 10 us and 1 ms ramps, every corner
     - 
     - 
     - 0.55
     - %
     - S
     - extracted core and bias
   * - loop phase margin, integrating
     - slow, typical, fast
     - 62.6
     - 
     - 79.5
     - deg
     - S
     - schematic leaves
   * - loop phase margin, in reset
     - slow, typical, fast
     - 62.9
     - 
     - 81.7
     - deg
     - S
     - schematic leaves
   * - model crossing time against transistors
     - 10 nA, slow, typical, fast
     - 
     - 0.06
     - 0.60
     - %
     - S
     - model, extracted core and bias

The VDDA current is also held under 1 uA at every corner by a row of the
project's own. At typical the warm-up (PD release to reset release) draws
1.051 uA for 34.5 us and the conversion 0.629 uA. The warm-up is larger
because the bias overshoots after its start-up.


5 Transfer function
-------------------

Within the linear range the reciprocal of the crossing time is a straight
line in the photocurrent, and CODE follows it at the clock's resolution:

.. math::

   \frac{1}{t_{cross}} \approx \frac{I_{PD} + I_{dark}}{C_f \, dV(T)},
   \qquad
   t_{cross}(T) \approx t_{cross}(T_0) \, \frac{T}{T_0}

dV is proportional to absolute temperature, so the crossing time at a given
current rises by about 0.33 % per kelvin. At 10 nA, tt, the crossing
time is 90.96 us at 0 C and 114.42 us at 70 C, and it stays within 0.13 %
of the line t = 0.3330 us/K * T at both 1.5 and 1.95 V, which differ by at
most 0.04 % (`make sweep` on the first release, doc/results/temperature.csv;
this release's crossing time at 10 nA, tt, 1.5 V is 91.29 us at 0 C and
114.85 us at 70 C in `make corners VDD=1.5`). The capacitor corners
move Cf, and with it the crossing time, by about +13.6 % and -12.7 %, so
without trim the gain spreads from about 80 % to 130 % of its typical
value across process, passives and temperature. A system that needs
absolute accuracy calibrates the gain once per part.

The figures below show the crossing time and its 1/t error against the
photocurrent at each corner, for the model and the extracted transistors
side by side, and the crossing time against temperature (`make sweep` on
the first release, drawn by `make plots` with model/plots.py; not re-run on
this release).

.. figure:: sweep_linearity.png
   :width: 90 %

   Crossing time and 1/t error against the line fitted on 2 to 20 nA
   (doc/results/linearity.csv).

.. figure:: sweep_temperature.png
   :width: 80 %

   Crossing time at 10 nA against temperature at 1.5 and 1.95 V, tt
   (doc/results/temperature.csv).

.. figure:: sweep_mismatch.png
   :width: 80 %

   Crossing time at 5 nA over 300 fixed-seed mismatch samples, slow
   (doc/results/mismatch.csv).


6 Timing
--------

A conversion starts when pd falls and ends when done rises. The sequence
below is counted in periods T of clk, and the table gives the events.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Event
     - Time and condition
   * - pd falls
     - asynchronous; the release is synchronised by two flip-flops
   * - analog blocks on (pd_a falls)
     - at the third rising clk edge after pd falls
   * - integrator reset released (rst falls)
     - 34 to 35 T after pd falls, after 32 T of warm-up
   * - TRIP rises
     - t_cross after rst falls
   * - done rises, CODE valid
     - 2 to 3 T after TRIP rises; rst and pd_a rise on the same edge
   * - no trip
     - done rises with CODE = 4095, 4098 T after rst falls
   * - pd rises
     - done, CODE and the analog blocks return to sleep at once

.. code-block:: text

   clk    _|~|_|~|_|~|_|~|_ ... _|~|_|~|_|~|_ ... _|~|_|~|_|~|_|~|_
   pd     ~~~~\_____________________________________________________
   pd_a   ~~~~~~~~~~~~~~\________________________________/~~~~~~~~~
   rst    ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\________________/~~~~~~~~~
   TRIP   ___________________________________________/~~~~~~~~~~~~~~
   done   ________________________________________________/~~~~~~~~~
                         |<-- 32 T -->|<-- t_cross -->|

The bias settles during the 32 warm-up periods. The figure below shows the
largest error of dV, VLO and VHI against their final values after PD falls,
on a 10 us and a 1 ms supply ramp at typical (doc/results/wake.csv, `make
sweep` on the first release). On the 1 ms ramp PD falls while the supply
is still rising, so the error stays near 0.2 % until the ramp ends. On
this release the wake bench reads at most 0.55 % at reset release over
both ramps and every corner (run S).

.. figure:: sweep_wake.png
   :width: 80 %

   Bias error against time from PD release, typical.

CODE counts the whole clock periods from the reset release to the trip:

.. math::

   \mathrm{CODE} = \left\lfloor t_{cross} \, f_{clk} \right\rfloor

because TRIP passes a two-stage synchroniser and the controller subtracts
its latency from the count. The clock phase at the trip spreads CODE by one
count. A PD pulse in any state powers the macro down, and the next falling
edge of pd starts a new conversion.

7 Over-range and dark codes
---------------------------

A photocurrent too large for the integrator to follow pulls the amplifier's
boost gate low, which forces TRIP high through the comparator's force
input. Such a conversion reads CODE 0 or a code below that of 20 nA, never a
code that looks like a dark reading. With no trip before the count reaches
its end, CODE is 4095.

The table below gives the codes of over-range and dark conversions at each
corner, from whole-macro runs on this release (`make sweep-overrange`,
doc/results/overrange.csv).
Every over-range current reads at most the code of 20 nA, and a dark input
reads 4095.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Photocurrent
     - Slow
     - Typical
     - Fast
   * - 20 nA (reference)
     - 51
     - 50
     - 51
   * - 0.2 uA
     - 3
     - 6
     - 5
   * - 0.5 uA
     - 0
     - 0
     - 0
   * - 1 uA
     - 0
     - 0
     - 0
   * - 2 uA
     - 0
     - 0
     - 0
   * - none (50 pA dark current only)
     - 4095
     - 4095
     - 4095


8 Model
-------

The Python model in model/ predicts the crossing time and CODE at any
current from block runs made at the corner in question. It is the
reference for records too long to simulate on transistors, such as the
1/CODE line from 1 to 20 nA. The crossing time is

.. math::

   t_{cross} = \frac{C_f (1 + \varepsilon) \, (dV + V_{od} - V_{start})}
                    {I_{PD} + I_{dark} + I_{leak}}
               - \frac{(R_S + R_{on}) \, C_f}{1 + \varepsilon}
               + \tau_{lag} + t_d,
   \qquad
   \varepsilon = \frac{1 + C_{sum}/C_f}{A_0},
   \qquad
   \tau_{lag} = \frac{1 + C_{sum}/C_f}{\omega_u (1 + \varepsilon)}

The table below lists where each parameter comes from. Every block run
uses the netlist that signoff simulates at the corner, so the core is its
capacitance extraction.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Parameter
     - Block run
   * - C_f
     - each MIM unit between the feedback nets and VOUT, simulated at the
       corner, plus the extracted coupling of those nets to VOUT
   * - R_S, R_on
     - the extracted R_S segments and the reset switch, simulated at the
       corner
   * - A_0, omega_u
     - the amplifier in its loop, three operating points and one AC run
   * - VLO, VHI, V_start, I_leak
     - a dark conversion (no photocurrent): VHI against time, VOUT - VLO
       extrapolated to the reset release, and the drift of VOUT
   * - V_od, t_d
     - the trip level of VOUT against VHI at ramp rates of 0.5 to
       10 mV/us; the intercept of the secant through the two nearest rates
       is the fixed overdrive V_od and its slope the true delay t_d

`make model I=5e-9 CORNER=ss` prints the terms at one current and corner,
from fresh block runs, with the model's check against the extracted front
end at 10 nA.

The table below gives the model's parameters and terms at 10 nA in run S, with
its error against the extracted front end at each corner.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Term
     - Unit
     - Typical
     - Slow
     - Fast
   * - Cf (units and coupling)
     - pF
     - 2.0197
     - 2.2765
     - 1.7784
   * - R_S
     - kOhm
     - 1164.3
     - 1266.0
     - 1051.5
   * - amplifier DC gain
     - dB
     - 81.9
     - 84.0
     - 56.9
   * - amplifier unity-gain frequency
     - MHz
     - 1.259
     - 0.926
     - 0.900
   * - dV at the trip
     - mV
     - 488.6
     - 441.9
     - 562.6
   * - fixed overdrive V_od
     - mV
     - 8.74
     - 7.69
     - 10.34
   * - start error V_start
     - mV
     - 1.45
     - 0.63
     - 5.58
   * - summing-node leakage
     - pA
     - 0.26
     - 0.26
     - 0.32
   * - Cf dV / I at 2 pF
     - us
     - 97.23
     - 87.94
     - 111.96
   * - capacitor error
     - us
     - +0.96
     - +12.16
     - -12.40
   * - finite gain
     - us
     - +0.05
     - +0.03
     - +0.94
   * - comparator overdrive
     - us
     - +1.76
     - +1.74
     - +1.85
   * - start error
     - us
     - -0.29
     - -0.14
     - -1.00
   * - leakage
     - us
     - -0.003
     - -0.003
     - -0.003
   * - advance at release, R_S and R_on
     - us
     - -2.37
     - -2.92
     - -1.87
   * - loop lag
     - us
     - +0.75
     - +0.93
     - +1.17
   * - comparator delay t_d
     - us
     - +1.96
     - +2.22
     - +1.51
   * - model crossing time
     - us
     - 100.05
     - 101.97
     - 102.16
   * - extracted transistors
     - us
     - 99.98
     - 101.84
     - 101.55
   * - model error
     - %
     - +0.06
     - +0.13
     - +0.60

The jitter estimate weights the .noise spectrum of VOUT against VHI, with
VOUT held at VHI, by the comparator's single-pole response (time constant
t_d) and by the difference between the start and the end of the ramp. The
transistors are silent in a transient, so the figure is an estimate from
.noise and not a measurement.


9 Implementation
----------------

The drawn core holds R_IN, the amplifier, Cf, R_S, the reset switch and the
comparator, drawn by one Magic script (layout/pleolum_core.tcl) with
common-centroid input pairs, dummies, Cf as a 2 x 2 array of MIM units and
a guard ring. The bias block is drawn by a second script
(layout/pleolum_bias.tcl). R_B, RDV1 and RDV2 are 10, 21 and 39 segments of
one 98.7 um res_high_po unit, interleaved in one array with a dummy at each
end, so that dV follows their ratio. M1 sits at the centre of its 16 M2
units in a common-centroid array with corner dummies, the four-high PMOS
stacks that copy I_B are interdigitated, and the start-up and the
power-down header sit apart from the matched arrays inside the guard ring.
The controller is hardened separately through the kit's OpenROAD flow. The
table below gives the physical figures.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - Figure
     - Run
   * - core area
     - 9843 um2
     - signoff run signoff/pleolum_core.toml
   * - core devices (LVS)
     - 116, matched
     - signoff run signoff/pleolum_core.toml
   * - core DRC (Magic, KLayout)
     - 0 errors
     - signoff run signoff/pleolum_core.toml
   * - bias area
     - 26437 um2 (220.7 x 119.4 um)
     - signoff run signoff/pleolum_bias.toml
   * - bias devices (LVS)
     - 60, matched (55 transistors, 5 resistors)
     - signoff run signoff/pleolum_bias.toml
   * - bias devices drawn
     - 61 transistors (6 dummies), 200 resistor segments (2 dummies)
     - make layout
   * - bias wiring capacitance
     - 1131 fF
     - signoff run signoff/pleolum_bias.toml
   * - bias DRC (Magic, KLayout)
     - 0 errors
     - signoff run signoff/pleolum_bias.toml
   * - controller cells (sky130_fd_sc_hd)
     - 286 (without taps and fill)
     - make flow, in run S
   * - controller core area
     - 7214 um2 (2588 um2 of cells)
     - make flow, in run S
   * - controller setup slack, slow, 10 MHz, 5 % derate
     - 6.62 ns
     - make flow, in run S
   * - controller hold slack, fast, 5 % derate
     - 0.12 ns
     - make flow, in run S
   * - controller routing and antenna violations
     - 0
     - make flow, in run S

.. figure:: pleolum_core_layout.png
   :width: 60 %

   The drawn core (generated by layout/render_png.py).

.. figure:: pleolum_bias_layout.png
   :width: 90 %

   The drawn bias block (generated by layout/render_png.py).

