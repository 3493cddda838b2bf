baltot linearity: ten charges from 10% to 100% of full scale, 4 us apart, once the holder has settled
.param polarity=0 range=0 cdet=10p leakage=20n tauc=10n
.include benches/strip.spice
.include benches/pins.spice
.include design/baltot.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The baseline holder's slow loop has a time constant of up to about 100 us in the coarse range,
* so the hits start 300 us after power-up: a 30 us transient operating point, then 270 us of
* the transient itself before the first hit.
.param t_first=270u
.csparam t_first={t_first}

VDD vdd 0 {vdd}
Ven en 0 {vdd}
Xstrip in 0 strip cdet={cdet} leakage={leakage} sign={sign}
Xdut in out vth vbl pol rng en vdd 0 baltot

* The hits rise in charge, so that each one follows a smaller one; 4 us leaves the pole-zero
* tail of the one before at under 0.1% of its charge.
Xhit1 in 0 hit charge={0.1*fullscale} tauc={tauc} t0={t_first} sign={sign}
Xhit2 in 0 hit charge={0.2*fullscale} tauc={tauc} t0={t_first + 4u} sign={sign}
Xhit3 in 0 hit charge={0.3*fullscale} tauc={tauc} t0={t_first + 8u} sign={sign}
Xhit4 in 0 hit charge={0.4*fullscale} tauc={tauc} t0={t_first + 12u} sign={sign}
Xhit5 in 0 hit charge={0.5*fullscale} tauc={tauc} t0={t_first + 16u} sign={sign}
Xhit6 in 0 hit charge={0.6*fullscale} tauc={tauc} t0={t_first + 20u} sign={sign}
Xhit7 in 0 hit charge={0.7*fullscale} tauc={tauc} t0={t_first + 24u} sign={sign}
Xhit8 in 0 hit charge={0.8*fullscale} tauc={tauc} t0={t_first + 28u} sign={sign}
Xhit9 in 0 hit charge={0.9*fullscale} tauc={tauc} t0={t_first + 32u} sign={sign}
Xhit10 in 0 hit charge={fullscale} tauc={tauc} t0={t_first + 36u} sign={sign}

.save v(out) v(xdut.totout) v(vbl)
.control
set filetype=binary
* The power-up runs in ngspice's transient operating point with 10 ns steps, and the transient
* then steps up to 200 ns, which the truncation-error control shortens on every edge. With 20 to
* 200 ns steps (tt, ff with 85 C) and a 5 or 10 ns operating point (tt, ss_cold), the widths
* agreed within 0.2 ns (POL 0, coarse, 25 ns); 200 ns and 10 ns take about half the time of 20 ns
* and 5 ns. With 500 ns three of four runs stopped in ngspice.
optran 0 0 0 10n 30u 0
let t_stop = t_first + 37u
tran 0.5n $&t_stop 0 200n
write linearity_out.raw v(out)

* baseline before the first hit, and how far it moved in the 40 us before it
let offset = (v(xdut.totout) - v(vbl)) * 1e3
let t_base = t_first - 0.2u
let t_early = t_first - 40.2u
meas tran baseline_mv find offset at=$&t_base
meas tran baseline_early_mv find offset at=$&t_early
let drift = baseline_mv - baseline_early_mv
echo "baseline_drift_mv = $&drift"
.endc
.end
