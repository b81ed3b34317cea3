* compare: ${cell} small-signal capacitance of ${pin} at ${vdd} V
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp ${temperature}
vvdd vdd 0 ${vdd}
vvss vss 0 0
${source} ${node} 0 dc ${bias} ac ${amplitude}
${holds}
xdut ${ports} ${cell}
.control
set num_threads=1
set filetype=binary
ac lin 1 ${frequency} ${frequency}
write out.raw i(${source})
.endc
.end
