* fivmin monte carlo: ${cell} ${sample} at ${vdd} V, window ${window} s
.lib cornerMOSlv.lib ${section}
.include sg13g2_stdcell.spice
.temp ${temperature}
${options}
vvdd vdd 0 ${vdd}
vvss vss 0 0
${sources}
xdut ${ports} ${cell}
${loads}
.control
set num_threads=1
set filetype=binary
tran ${step} ${stop} 0 ${max_step}
write out.raw ${vectors}
.endc
.end
