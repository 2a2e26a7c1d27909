* pleolum_reset on-resistance
* =============================================================================
* reset_ron.sp -- reset switch on-resistance at VLO
* =============================================================================
Vrst rst 0 {vdd}
Va   a   0 0.40
Vb   b   0 0.50
Xdut a b rst 0 pleolum_reset

.control
set num_threads=1
op
let ron_kohm = 0.1 / abs(i(Vb)) / 1e3
echo "ron_kohm = $&ron_kohm"
.endc
.end
