* compare: sg13g2_dfrbp_1 captures a 1 at 0.40 V with Q pulled toward VSS
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

* Size the pull-down so that Q stops near 68 % of the supply
.param pull=620k

vvdd vdd 0 0.4
vvss vss 0 0

* Release reset at 200 ns, raise D at 400 ns, clock at 800 ns
vreset_b reset_b 0 pwl(0 0 200n 0 210n 0.4)
vd d 0 pwl(0 0 400n 0 410n 0.4)
vclk clk 0 pwl(0 0 800n 0 810n 0.4)

xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1
rpull q vss {pull}

.control
set num_threads=1
set filetype=binary
tran 0.1n 1600n 0 1n
write out.raw v(clk) v(q)
.endc
.end
