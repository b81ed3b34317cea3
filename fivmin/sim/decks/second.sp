* fivmin second: ${cell} ${constraint} at ${vdd} V, skew ${skew} s
.lib cornerMOSlv.lib ${section}
.include sg13g2_stdcell.spice
.temp ${temperature}
vvdd vdd 0 ${vdd}
vvss vss 0 0
${sources}
xdut ${ports} ${cell}
${loads}
.control
set num_threads=1
set filetype=binary
set numdgt=15
tran ${step} ${stop} 0 ${max_step}

* Pair each sample with the next one
let last = length(time) - 1
let head = last - 1
let t0 = time[0,$$&head]
let t1 = time[1,$$&last]

* Find the timed edge
* A failed meas prints an error, so crossings are found on the vectors and a missing one reads ${none} s
let x = ${in_sign} * v(${timed})
let x0 = x[0,$$&head]
let x1 = x[1,$$&last]
let up = (x0 lt ${in_level}) and (x1 ge ${in_level})
let cross = t0 + (${in_level} - x0) * (t1 - t0) / ((x1 - x0) * up + 1 - up)
let keep = up * (cross ge ${start}) * (cross le ${window_stop})
let second_input = vecmin(cross * keep + ${none} * (1 - keep))

* Find the output edge after it
let x = ${out_sign} * v(${output})
let x0 = x[0,$$&head]
let x1 = x[1,$$&last]
let up = (x0 lt ${out_level}) and (x1 ge ${out_level})
let cross = t0 + (${out_level} - x0) * (t1 - t0) / ((x1 - x0) * up + 1 - up)
let keep = up * (cross ge second_input) * (cross le ${window_stop})
let second_output = vecmin(cross * keep + ${none} * (1 - keep))

* Find the entry into the new rail's band
let up = (x0 lt ${entry_level}) and (x1 ge ${entry_level})
let cross = t0 + (${entry_level} - x0) * (t1 - t0) / ((x1 - x0) * up + 1 - up)
let keep = up * (cross ge second_input) * (cross le ${window_stop})
let second_entry = vecmin(cross * keep + ${none} * (1 - keep))

* Take the farthest sample from that rail after the entry
let after = (time gt second_entry) and (time le ${window_stop})
let second_worst = vecmax((${rail_level} - x) * after - ${none} * (1 - after))

* Measure the output over the window
meas tran window_high max v(${output}) from=${start} to=${window_stop}
meas tran window_low min v(${output}) from=${start} to=${window_stop}
meas tran window_end find v(${output}) at=${window_stop}
let second_high = window_high
let second_low = window_low
let second_end = window_end

print second_input second_output second_entry second_worst second_high second_low second_end
write out.raw v(${output})
.endc
.end
