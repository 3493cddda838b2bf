baltot noise: ENC estimate from .noise at TOTOUT and the linear peak response to 1 fC
.param polarity=0 range=0 cdet=10p leakage=20n
.include benches/strip.spice
.include benches/pins.spice
.include design/baltot.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param ns_polarity={polarity} ns_range={range}
.include benches/nodesets/channel.spice

* supply current sense, about 1 Ohm
VDD vdd_src 0 {vdd}
Xsense vdd_src vdd 0 rppd w=200u l=0.5u b=0
Ven en 0 {vdd}
Xstrip in 0 strip cdet={cdet} leakage={leakage} sign={sign}
Iprobe 0 in DC 0 AC 1
Xdut in out vth vbl pol rng en vdd 0 baltot

* The peak comes from the AC transfer on a uniform grid (250 kHz steps to 250 MHz), which the post
* turns into the response to a 5 ns exponential pulse. Against a grid to 1 GHz the peak moved by at
* most 0.09% in the 24 settings at 10 pF of a sign-off run, with a quarter of the points. It is the
* small-signal peak, as a 0.1 fC hit would give, without a transient that would need the channel
* settled first.
.control
set filetype=binary
* Each operating point is Newton's, started from the nodesets of benches/nodesets, and it is the
* settled DC state, with the baseline holder's integrators balanced. Where Newton fails, ngspice
* falls back on a 30 us transient from zero (5 ns steps, as this bench needed before), and signoff
* notes it. The levels printed after each analysis show the state that the analysis used.
optran 1 0 0 5n 30u 0
* reset clears the state before the AC run, and the optran setting is given again after it,
* because reset clears that too.
let threshold = @vvth[dc] - @vvbl[dc]
print threshold > noise_threshold.txt
noise v(xdut.totout) Iprobe dec 20 100 10g 1
write noise_spectrum.raw noise1.onoise_spectrum
let in_v = @n.xdut.xcore.xcsa_feedback.xstbsw.nsg13_lv_nmos[vsb]
let amp_ua = @n.xdut.xcore.xcsa_amp.xmc1.nsg13_lv_nmos[ids] * 1e6
let csaout_v = @n.xdut.xcore.xcsa_feedback.xpaira.nsg13_lv_nmos[vgs] + @n.xdut.xcore.xcsa_feedback.xtaila.nsg13_lv_nmos[vds]
let totin_v = @n.xdut.xcore.xtot.xks0.nsg13_lv_nmos[vds]
let totout_v = @n.xdut.xcore.xtot.xmon.nsg13_lv_nmos[vds]
let supply_ua = abs(@n.xsense.nr1[ibody]) * 1e6
print in_v amp_ua csaout_v totin_v totout_v supply_ua > noise_state.txt
setplot noise2
write noise_parts.raw all
reset
optran 1 0 0 5n 30u 0
ac lin 1000 250k 250meg
let in_v = @n.xdut.xcore.xcsa_feedback.xstbsw.nsg13_lv_nmos[vsb]
let amp_ua = @n.xdut.xcore.xcsa_amp.xmc1.nsg13_lv_nmos[ids] * 1e6
let csaout_v = @n.xdut.xcore.xcsa_feedback.xpaira.nsg13_lv_nmos[vgs] + @n.xdut.xcore.xcsa_feedback.xtaila.nsg13_lv_nmos[vds]
let totin_v = @n.xdut.xcore.xtot.xks0.nsg13_lv_nmos[vds]
let totout_v = @n.xdut.xcore.xtot.xmon.nsg13_lv_nmos[vds]
let supply_ua = abs(@n.xsense.nr1[ibody]) * 1e6
print in_v amp_ua csaout_v totin_v totout_v supply_ua > noise_state_ac.txt
write noise_ac.raw v(xdut.totout)
.endc
.end
