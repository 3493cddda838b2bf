baltot fullscale: a full-scale hit at tauc = 5 ns, and one at 25 ns 4 us later
.param polarity=0 range=0 cdet=10p leakage=20n
.include benches/strip.spice
.include benches/pins.spice
.include design/baltot.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param ns_polarity={polarity} ns_range={range}
.include benches/nodesets/channel.spice

* The first hit comes 0.5 us after the settled DC state (see the control section).
.param t_start=0.5u

VDD vdd 0 {vdd}
Ven en 0 {vdd}
Xstrip in 0 strip cdet={cdet} leakage={leakage} sign={sign}
Xhit1 in 0 hit charge={fullscale} tauc=5n t0={t_start} sign={sign}
Xhit2 in 0 hit charge={fullscale} tauc=25n t0={t_start + 4u} sign={sign}
Xdut in out vth vbl pol rng en vdd 0 baltot

.save v(out)
.control
set filetype=binary
* The transient starts from Newton's operating point, the settled DC state of the enabled channel,
* started from the nodesets of benches/nodesets; where Newton fails, ngspice falls back on a 30 us
* transient power-up from zero, and signoff notes it.
optran 1 0 0 10n 30u 0
tran 0.5n 5.5u 0 5n
write fullscale_out.raw v(out)
.endc
.end
