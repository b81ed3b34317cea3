* fivmin capacitance: ${cell} pin ${pin} at ${vdd} V
.lib cornerMOSlv.lib ${section}
.include sg13g2_stdcell.spice
.temp ${temperature}
vvdd vdd 0 ${vdd}
vvss vss 0 0
${sources}
xdut ${ports} ${cell}
.control
set num_threads=1
set filetype=binary
tran ${step} ${stop} 0 ${max_step}
write out.raw v(${node}) i(${source})
.endc
.end
