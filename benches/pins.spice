* chip pins, references and output load of the channel benches

.param sign = {1 - 2*polarity}
.param fullscale = {range == 0 ? 38f : 9.5f}
.param threshold = {range == 0 ? 11m : 28m}
.param vbl_level = 0.35

Vvbl vbl_src 0 {vbl_level}
Rvbl vbl_src vbl 10k
Vvth vth_src 0 {vbl_level + threshold}
Rvth vth_src vth 10k
* POL and RANGE follow the supply, so that they stay legal during a supply ramp
Epol pol_src 0 vdd 0 {polarity}
Rpol pol_src pol 1k
Erange range_src 0 vdd 0 {range}
Rrange range_src rng 1k

* OUT drives one inverter and 20 fF
Xload outb out vdd 0 sg13g2_inv_1
Cload outb 0 20f
