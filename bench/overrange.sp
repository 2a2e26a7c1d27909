* pleolum over-range conversions from 0.2 to 2 uA
* =============================================================================
* overrange.sp -- bright inputs against a 20 nA conversion
* =============================================================================

.param idark = 50p

* ----------------------------------------------------------------- schedule
* The five conversions run one after another, with PD pulsing high between
* them, because d_cosim holds one controller per ngspice process. A bright
* slot leaves DONE 60 us after reset release and the reference slot 85 us.
* A DONE outside its slot is never read, so a point that does not finish
* voids the run.
.param t_ref    = 120u
.param t_bright = 95u
.param t_sleep  = 10u
.param r0       = 5u
.param r1       = {r0 + t_ref + t_sleep}
.param r2       = {r1 + t_bright + t_sleep}
.param r3       = {r2 + t_bright + t_sleep}
.param r4       = {r3 + t_bright + t_sleep}
.param t_end    = {r4 + t_bright}

.csparam r0      = {r0}
.csparam r1      = {r1}
.csparam r2      = {r2}
.csparam r3      = {r3}
.csparam r4      = {r4}
.csparam t_sleep = {t_sleep}
.csparam t_end   = {t_end}
.csparam level   = {vddd / 2}

* ----------------------------------------------------------------- supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* ----------------------------------------------------------------- clock and PD
Vclk clk_src 0 pulse(0 {vddd} 0.5u 5n 5n 0.495u 1u)
Rclk clk_src clk 1k
Vpd  pd_src  0 pwl(0 {vddd} {r0} {vddd} {r0 + 5n} 0
+    {r1 - t_sleep} 0 {r1 - t_sleep + 5n} {vddd} {r1} {vddd} {r1 + 5n} 0
+    {r2 - t_sleep} 0 {r2 - t_sleep + 5n} {vddd} {r2} {vddd} {r2 + 5n} 0
+    {r3 - t_sleep} 0 {r3 - t_sleep + 5n} {vddd} {r3} {vddd} {r3 + 5n} 0
+    {r4 - t_sleep} 0 {r4 - t_sleep + 5n} {vddd} {r4} {vddd} {r4 + 5n} 0)
Rpd  pd_src  pd 1k

* ----------------------------------------------------------------- photodiode
* 20 nA, then 0.2, 0.5, 1 and 2 uA, each step in the middle of a sleep
Cpd   ipd 0 10p
Iph   ipd 0 pwl(0 20n
+     {r1 - 5u} 20n  {r1 - 4.9u} 200n
+     {r2 - 5u} 200n {r2 - 4.9u} 500n
+     {r3 - 5u} 500n {r3 - 4.9u} 1u
+     {r4 - 5u} 1u   {r4 - 4.9u} 2u)
Idark ipd 0 {idark}

* ----------------------------------------------------------------- macro
Xdut vdda vddd 0 ipd clk pd done
+    code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 pleolum
Cload_done done 0 5f

.include ../spice/pleolum.spice

.control
set num_threads=1
save xdut.rst done code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
tran 20n $&t_end 0 100n

* CODE, bit by bit
* Each bit is sliced at half of VDDD before the sum. The outputs settle a
* fraction of a millivolt below the rail, and a summed level would read a
* dark 4095 as 4094.
let bits = (v(code11) gt level) * 2048 + (v(code10) gt level) * 1024 + (v(code9) gt level) * 512
let bits = bits + (v(code8) gt level) * 256 + (v(code7) gt level) * 128 + (v(code6) gt level) * 64
let bits = bits + (v(code5) gt level) * 32 + (v(code4) gt level) * 16 + (v(code3) gt level) * 8
let bits = bits + (v(code2) gt level) * 4 + (v(code1) gt level) * 2 + (v(code0) gt level)

* slot windows, from PD release to the next PD pulse
let starts    = vector(5)
let ends      = vector(5)
let starts[0] = r0
let starts[1] = r1
let starts[2] = r2
let starts[3] = r3
let starts[4] = r4
let ends[0]   = r1 - t_sleep
let ends[1]   = r2 - t_sleep
let ends[2]   = r3 - t_sleep
let ends[3]   = r4 - t_sleep
let ends[4]   = t_end

* one conversion per slot
* The measured vectors are cleared after each slot, because a failed measure
* keeps its old value and would read the slot before.
let codes = vector(5)
let k     = 0
foreach name 20n 200n 500n 1u 2u
  let from = starts[k]
  let to   = ends[k]
  meas tran t_rst  when v(xdut.rst)=$&level fall=1 from=$&from to=$&to
  meas tran t_done when v(done)=$&level rise=1 from=$&from to=$&to
  let t_read = t_done + 50n
  meas tran code find bits at=$&t_read
  let done_us = (t_done - t_rst) * 1e6
  let codes[k] = code
  echo "code_$name = $&code"
  echo "done_{$name}_us = $&done_us"
  unlet t_rst t_done t_read code done_us
  let k = k + 1
end

* ----------------------------------------------------------------- figure
* codes above the 20 nA code at the worst bright point, none when all read
* at or below it
let worst        = codes[1]
let worst        = (worst + codes[2] + abs(worst - codes[2])) / 2
let worst        = (worst + codes[3] + abs(worst - codes[3])) / 2
let worst        = (worst + codes[4] + abs(worst - codes[4])) / 2
let over         = worst - codes[0]
let excess_codes = (over + abs(over)) / 2
let margin_codes = codes[0] - worst
echo "excess_codes = $&excess_codes"
echo "margin_codes = $&margin_codes"
.endc
.end
