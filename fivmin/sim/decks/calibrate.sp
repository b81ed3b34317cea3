* fivmin calibration: sg13g2_inv_1 chain at ${vdd} V
.lib cornerMOSlv.lib ${section}
.include sg13g2_stdcell.spice
.temp ${temperature}
vvdd vdd 0 ${vdd}
vvss vss 0 0
va a 0 pwl(${pwl})
xdrive b a vdd vss sg13g2_inv_1
xdut y b vdd vss sg13g2_inv_1
cy y 0 ${load}
.control
set num_threads=1
set filetype=binary
tran ${step} ${stop} 0 ${max_step}
write out.raw v(b) v(y)
.endc
.end
