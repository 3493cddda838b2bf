baltot ripple: 10 mV peak at 1 MHz on VDD, two hits of half the full scale
.param polarity=0 range=1 cdet=10p leakage=20n tauc=10n
.include benches/strip.spice
.include benches/pins.spice
.include design/baltot.spice
.include benches/settle.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* a TDC beside the channel puts such ripple on the shared supply
VDD vdd 0 SIN({vdd} 10m 1meg)
Ven en_src 0 PWL(0 0 0.5u 0 0.5005u {vdd})
Ren en_src en 1k
Xstrip in 0 strip cdet={cdet} leakage={leakage} sign={sign}
Xhit1 in 0 hit charge={0.5*fullscale} tauc={tauc} t0={t_start + 5u} sign={sign}
Xhit2 in 0 hit charge={0.5*fullscale} tauc={tauc} t0={t_start + 10u} sign={sign}
Xdut in out vth vbl pol rng en vdd 0 baltot

.save v(out) v(xdut.totout)
.control
set filetype=binary
tran 2n 32u 0 10n
write ripple_out.raw v(out)
meas tran totout_min min v(xdut.totout) from=22u to=24u
meas tran totout_max max v(xdut.totout) from=22u to=24u
let ripple = (totout_max - totout_min) * 1e3
echo "totout_ripple_mv = $&ripple"
.endc
.end
