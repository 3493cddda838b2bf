baltot psrr: supply rejection from VDD to TOTOUT
.param polarity=0 range=1 cdet=10p leakage=20n
.include benches/strip.spice
.include benches/pins.spice
.include design/baltot.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDD vdd 0 DC {vdd} AC 1
Ven en 0 {vdd}
Xstrip in 0 strip cdet={cdet} leakage={leakage} sign={sign}
Xdut in out vth vbl pol rng en vdd 0 baltot

.control
set filetype=binary
* ngspice's Newton and stepping methods do not converge on the enabled channel, so every
* operating point is a 30 us transient from zero, in which the channel powers up and settles.
optran 0 0 0 10n 30u 0
ac dec 20 1k 1g
let in_v = @n.xdut.xcore.xcsa_feedback.xstbsw.nsg13_lv_nmos[vsb]
let amp_ua = @n.xdut.xcore.xcsa_amp.xmc1.nsg13_lv_nmos[ids] * 1e6
let csaout_v = @n.xdut.xcore.xcsa_feedback.xpaira.nsg13_lv_nmos[vgs] + @n.xdut.xcore.xcsa_feedback.xtaila.nsg13_lv_nmos[vds]
let totin_v = @n.xdut.xcore.xtot.xks0.nsg13_lv_nmos[vds]
let totout_v = @n.xdut.xcore.xtot.xmon.nsg13_lv_nmos[vds]
print in_v amp_ua csaout_v totin_v totout_v > psrr_state.txt
write psrr_ac.raw v(xdut.totout)
meas ac gain_1mhz find vdb(xdut.totout) at=1meg
echo "supply_gain_1mhz_db = $&gain_1mhz"
.endc
.end
