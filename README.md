# Pleolum

Pleolum is a SKY130 hard macro that converts a photodiode current of 2 to
20 nA into a crossing time and a 12-bit code, drawing under 1 uA from the
analog supply while it converts. It serves battery-powered smoke, turbidity
and flame sensors that wake, take one sample and power down again.

The photocurrent ramps a capacitive-feedback integrator (2 pF MIM feedback
capacitor) from VLO until a continuous-time comparator trips at VHI, 0.5 V
higher at 27 C. That takes 100 us at 10 nA. A controller counts the 1 MHz
clock from the integrator's reset release to the trip and latches the count
as CODE, then powers the analog blocks down. dV = VHI - VLO is set by a
beta-multiplier bias and is proportional to absolute temperature, so the
untrimmed crossing time moves from about 91 % of its 27 C value at 0 C to
114 % at 70 C.

A resistor R_S in series with Cf makes VOUT step by I * R_S at reset
release. That advances every crossing by R_S * Cf (1.7 us at 27 C) and
cancels most of the comparator's and the loop's constant delay, which would
otherwise bend 1/t. A photocurrent too large for the integrator to follow
drives the amplifier's boost gate (gb) low, which forces TRIP high, so a
bright input reads CODE 0 instead of a dark 4095.

```
            +----------------------- S_RST (rst) ------------------------+
            |                                                            |
 IPD --R_IN-+ SUM --R_S-- Cf 2 pF -----------------------------------+--+
            |                                                        |
            +--[- pleolum_ota ]------------------ VOUT --------------+--[+ pleolum_comp ]-- TRIP --+
    VLO -------[+            ]--- gb (over range) -------------------------> force_n              |
                                                          VHI --------[-              ]            v
 pleolum_bias: beta multiplier, dV branch, start-up --> VBP VBN VLO VHI        pleolum_ctrl (SystemVerilog)
                                                        CLK, PD --> pd_a, rst, DONE, CODE[11:0]
```

The drawn core (pleolum_core) holds R_IN, the amplifier, Cf, R_S, the reset
switch and the comparator, drawn by one Magic script (layout/pleolum_core.tcl,
picture in doc/pleolum_core_layout.png). The bias block and the controller
are not drawn in this release.

## 1 Ports

The macro has the following pins.

| Pin         | Direction | Description                                              |
|-------------|-----------|----------------------------------------------------------|
| vdda        | supply    | analog supply, 1.5 to 1.95 V                             |
| vddd        | supply    | digital supply, same voltage as vdda                     |
| vss         | ground    | common ground                                            |
| ipd         | analog    | photodiode cathode, held at VLO while converting         |
| clk         | input     | 1 MHz conversion clock                                   |
| pd          | input     | power-down, active high, asynchronous                    |
| done        | output    | high once CODE is valid, until the next PD pulse         |
| code[11:0]  | output    | clock periods from reset release to the trip             |

CODE = 0 means over range (TRIP high from reset release) and CODE = 4095
means no trip (dark). The integrator's reset is released 34 to 35 clock
periods after PD falls.

## 2 Results

The table gives the figures of the last whole sign-off run
(`signoff run signoff/pleolum.toml`, through `bash .ci/run` in a fresh
clone), all from the transistor-level schematics of the leaf cells with
estimated wire loads, and the controller's RTL in Icarus through ngspice's
d_cosim. Nothing in this release is drawn, so no figure comes from an
extracted layout yet. The rows that have no bench yet stand in the pending
list, so the verdict is SIGNOFF OPEN, which is not a sign-off.

| Row                   | Limit            | Measured                    | Corners        | Status    |
|-----------------------|------------------|-----------------------------|----------------|-----------|
| conversion_typical    | 95 to 105 us     | 103.4 us                    | typical        | met       |
| conversion (CODE)     | 75 to 135        | 103 to 104                  | all three      | met       |
| active_current        | at most 1.0 uA   | 0.912 uA                    | typical        | met       |
| linearity             | at most 3 %      | 1.55 to 2.24 %              | all three      | met       |
| mismatch (sigma/mean) | at most 0.016667 | 0.013674, 30 samples        | slow           | met       |
| stability_integrating | at least 55 deg  | 83.8 to 86.7 deg            | all three      | met       |
| stability_reset       | at least 55 deg  | 63.1 to 63.2 deg            | all three      | met       |
| wake_bias             | at most 2 %      | 0.14 to 0.64 %              | all, 2 ramps   | met       |
| wake_release          | at most 40 us    | 34.2 to 34.8 us             | all, 2 ramps   | met       |
| sleep_current         | at most 10 nA    | 0.50 nA                     | fast           | met       |
| logic_bench           | 0 failures       | 0 of 60 checks              | once           | met       |
| logic_reset           | 0 unknowns       | 0                           | once           | met       |
| model_agreement       | at most 2 %      | no model yet                |                | open      |
| flow rows             | slack, routing   | no flow yet                 |                | open      |

Rows that are not met yet, and parts of the specification not built yet, are
listed in `signoff/pending` with their measured figures.

## 3 Use

Set-up and the test command on a fresh machine:

```
bash .ci/run          # installs what it needs, builds from source, runs make check
make tt               # whole macro at 1.8 V, 27 C, 10 nA: crossing time, code, VDDA current
make check            # pytest, then signoff run on signoff/pleolum.toml
```

Other targets: `make corners VDD=1.5` (ss, tt and ff at 0 and 70 C),
`make mc VDD=1.5 CORNER=ss TEMP=0` (30 fixed-seed mismatch samples of the
crossing time), `make wake` (power-down release on 10 us and 1 ms supply
ramps), `make logic` (the controller's testbench and reset test) and
`make block DECK=bench/block/NAME.sp CORNER=ss RES=high CAP=high TEMP=0 VDD=1.5`
(one block bench at one point of the kit's corners).

## 4 Tools

The project needs the `signoff` command, which judges every row of the
specification against the locked limits. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`. It also needs ngspice with XSPICE and d_cosim, Icarus
Verilog, xschem and the sky130A PDK under `$PDK_ROOT`, and Python 3 with
pytest.

## 5 Layout of the repository

| Folder  | Contents                                                    |
|---------|-------------------------------------------------------------|
| xschem  | leaf schematics and symbols                                 |
| spice   | upper levels: pleolum_core, pleolum_afe, pleolum            |
| rtl, tb | controller, its d_cosim wrapper and its testbenches         |
| bench   | ngspice testbenches, and bench/block for the block benches  |
| model   | Python measurement code (the linearity fit)                 |
| signoff | configuration, locked limits copy, pending list, faults     |
| tests   | pytest                                                      |
| doc     | design review and design notes                              |
