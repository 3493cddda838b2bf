baltot record: overload, a 4 fC hit alone, then 4 fC at 2 to 100 us after a 10x full-scale hit
.param polarity=0 range=0 cdet=10p leakage=20n tauc=10n
.include benches/strip.spice
.include benches/pins.spice
.include design/baltot.spice
.include benches/settle.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDD vdd 0 {vdd}
Ven en_src 0 PWL(0 0 0.5u 0 0.5005u {vdd})
Ren en_src en 1k
Xstrip in 0 strip cdet={cdet} leakage={leakage} sign={sign}
Xdut in out vth vbl pol rng en vdd 0 baltot

* hit times must match the post's list in records/baltot.toml
Xalone in 0 hit charge={0.4*fullscale/3.8} tauc={tauc} t0={t_start} sign={sign}
Xover in 0 hit charge={10*fullscale} tauc={tauc} t0={t_start + 5u} sign={sign}
Xsmall1 in 0 hit charge={0.4*fullscale/3.8} tauc={tauc} t0={t_start + 7u} sign={sign}
Xsmall2 in 0 hit charge={0.4*fullscale/3.8} tauc={tauc} t0={t_start + 10u} sign={sign}
Xsmall3 in 0 hit charge={0.4*fullscale/3.8} tauc={tauc} t0={t_start + 15u} sign={sign}
Xsmall4 in 0 hit charge={0.4*fullscale/3.8} tauc={tauc} t0={t_start + 25u} sign={sign}
Xsmall5 in 0 hit charge={0.4*fullscale/3.8} tauc={tauc} t0={t_start + 45u} sign={sign}
Xsmall6 in 0 hit charge={0.4*fullscale/3.8} tauc={tauc} t0={t_start + 65u} sign={sign}
Xsmall7 in 0 hit charge={0.4*fullscale/3.8} tauc={tauc} t0={t_start + 85u} sign={sign}
Xsmall8 in 0 hit charge={0.4*fullscale/3.8} tauc={tauc} t0={t_start + 105u} sign={sign}

.save v(out) v(in) v(xdut.csaout) v(xdut.totin) v(xdut.totout)
.control
set filetype=binary
tran 0.5n 127u 0 5n
write overload_out.raw v(out) v(in) v(xdut.csaout) v(xdut.totin) v(xdut.totout)
.endc
.end
