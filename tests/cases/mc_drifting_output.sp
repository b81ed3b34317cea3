* fivmin case: flop whose Q leaves its rail, comes back, then drifts to the wrong rail
.subckt drifting_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS tau=1n

* Run the kit flop, with Q_N straight to the port
xflop qi Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1

* Charge the slow node from CLK
rslow CLK slow 10k
cslow slow VSS {tau / 10k}

* Empty the slow node while CLK is low
* The switch must short it, because through rslow it would still hold charge at the next capture.
sempty slow VSS VDD CLK empty
.model empty sw vt=0.1 vh=0 ron=100 roff=1e12

* Drive Q from Q_N while the slow node lies between 45 and 55 % of the supply, and again above 78 %
* With tau equal to the short window, that is 0.60 to 0.80 of it, and from 1.51 of it on.
bq Q VSS v = v(qi, VSS) + (v(Q_N, VSS) - v(qi, VSS)) * (
+ 0.5 * tanh((v(slow, VSS) - 0.45 * v(VDD, VSS)) / 0.01) - 0.5 * tanh((v(slow, VSS) - 0.55 * v(VDD, VSS)) / 0.01)
+ + 0.5 * (1 + tanh((v(slow, VSS) - 0.78 * v(VDD, VSS)) / 0.01)))
.ends drifting_dfrbp_1
