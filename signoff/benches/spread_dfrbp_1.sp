* fivmin spread bench: sg13g2_dfrbp_1 CLK to Q at the Monte Carlo point, 0.50 V
* Ramps are 0.1 ns times the 0.50 V slew scale (32.23) between 20 % and 80 %, so 5.372 ns in full
.param ramp=5.372n
vvdd vdd 0 {vdd}
vvss vss 0 0
vreset reset_b 0 pwl(0 0 15n 0 {15n + ramp} {vdd})
vd d 0 pwl(0 0 35n 0 {35n + ramp} {vdd} 200n {vdd} {200n + ramp} 0)
vclk clk 0 pwl(0 0 70n 0 {70n + ramp} {vdd} 180n {vdd} {180n + ramp} 0 240n 0 {240n + ramp} {vdd})
xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1
cq q 0 10f
cq_n q_n 0 10f

* Keep the time step of fivmin's own decks at 0.50 V
.tran 7p 350n 0 70p
.meas tran clk_to_q_rise trig v(clk) val={vdd / 2} rise=1 targ v(q) val={vdd / 2} rise=1
.meas tran clk_to_q_fall trig v(clk) val={vdd / 2} rise=2 targ v(q) val={vdd / 2} fall=1
.end
