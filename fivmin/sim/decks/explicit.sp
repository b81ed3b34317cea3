* fivmin explicit mismatch: ${cell} ${sample} at ${vdd} V, window ${window} s
.lib ${corner_lib} ${section}
.temp ${temperature}
${subckt}
vvdd vdd 0 ${vdd}
vvss vss 0 0
${sources}
xdut ${ports} ${subckt_name}
${loads}
.control
set num_threads=1
set filetype=binary
tran ${step} ${stop} 0 ${max_step}
write out.raw ${vectors}
.endc
.end
