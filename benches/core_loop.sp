core loop gain, each self-biased loop broken at its mirror gate with the other closed
vsupply vdd 0 {vdd}

* loop a open, loop b closed
xcore_a vdd vdd 0 pg_a pc_a iu_a return_a drive_a core_loop_a
viu_a iu_a 0 0.78
lbreak_a return_a drive_a 1e12
cbreak_a drive_a source_a 1e6
vbreak_a source_a 0 dc 0 ac 1

* loop b open, loop a closed
xcore_b vdd vdd 0 pg_b pc_b iu_b return_b drive_b core_loop_b
viu_b iu_b 0 0.78
lbreak_b return_b drive_b 1e12
cbreak_b drive_b source_b 1e6
vbreak_b source_b 0 dc 0 ac 1

.control
set num_threads=1
op
let core_a_ua = i(viu_a)*1e6
let core_b_ua = i(viu_b)*1e6
echo "core_a_ua = $&core_a_ua"
echo "core_b_ua = $&core_b_ua"

* refuse a core left at zero current, whose tiny loop gain would pass
set alive = 0
if core_a_ua > 0.1 & core_b_ua > 0.1
  set alive = 1
end

ac dec 50 1 1e9
let loop_a = v(return_a)/v(drive_a)
let loop_b = v(return_b)/v(drive_b)
let loop_a_db = db(loop_a)
let loop_b_db = db(loop_b)
let loop_a_dc_db = loop_a_db[0]
let loop_b_dc_db = loop_b_db[0]
let loop_a_peak_db = vecmax(loop_a_db)
let loop_b_peak_db = vecmax(loop_b_db)

* refuse a break that does not return in phase at 1 Hz, as a self-biased loop must
let in_phase_a = real(loop_a[0])
let in_phase_b = real(loop_b[0])

if $alive = 0
  echo "Error: a core is not conducting, so its loop gain is not measured"
else
  if in_phase_a > 0 & in_phase_b > 0
    let loop_gain_db = loop_a_peak_db
    if loop_b_peak_db > loop_a_peak_db
      let loop_gain_db = loop_b_peak_db
    end
    echo "loop_a_dc_db = $&loop_a_dc_db"
    echo "loop_b_dc_db = $&loop_b_dc_db"
    echo "loop_a_peak_db = $&loop_a_peak_db"
    echo "loop_b_peak_db = $&loop_b_peak_db"
    echo "loop_gain_db = $&loop_gain_db"
  else
    echo "Error: a loop does not return in phase at 1 Hz"
  end
end
.endc
.end
