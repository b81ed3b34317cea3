* fivmin raw-file round trip: known sources, one transient and one AC plot
* Filled in by tests/test_rawfile.py with string.Template; every number is a
* plain float so that the test evaluates the same waveforms analytically.

* Transient: four sources of different, known waveforms on nets n1..n4
V1 n1 0 DC ${dc_level}
V2 n2 0 PWL(0 ${pwl_v0} ${pwl_t1} ${pwl_v1} ${pwl_t2} ${pwl_v2} ${tstop} ${pwl_v2})
V3 n3 0 SIN(${sin_vo} ${sin_va} ${sin_freq} ${sin_td} 0 ${sin_phase})
V4 n4 0 PULSE(${pulse_v1} ${pulse_v2} ${pulse_td} ${pulse_tr} ${pulse_tf} ${pulse_pw} ${pulse_per})
R1 n1 0 10k
R2 n2 0 10k
R3 n3 0 10k
R4 n4 0 10k

* AC: an RC low-pass (lp) and a CR high-pass (hp) driven from net in
VAC in 0 DC 0 AC 1
RLP in lp ${r_lp}
CLP lp 0 ${c_lp}
CHP in hp ${c_hp}
RHP hp 0 ${r_hp}

.control
set filetype=binary
tran ${tstep} ${tstop} 0 ${tmax}
write out.raw v(n1) v(n2) v(n3) v(n4)
set appendwrite
ac dec ${ac_points} ${ac_fstart} ${ac_fstop}
write out.raw v(in) v(lp) v(hp)
.endc
.end
