baltot modes: POL and then RANGE set to their values from the opposite ones, a hit 18 us after each
.param polarity=0 range=0 cdet=10p leakage=20n tauc=10n
.include benches/strip.spice
.include design/baltot.spice
.include benches/settle.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param pol_final = {polarity}
.param range_final = {range}
.param sign = {1 - 2*pol_final}
.param fullscale = {range_final == 0 ? 38f : 9.5f}
.param threshold = {range_final == 0 ? 11m : 28m}
.param vbl_level = 0.35

VDD vdd 0 {vdd}
Ven en_src 0 PWL(0 0 0.5u 0 0.5005u {vdd})
Ren en_src en 1k
Vvbl vbl_src 0 {vbl_level}
Rvbl vbl_src vbl 10k
* the threshold follows RANGE, as the chip's DAC would
Vvth vth_src 0 PWL(0 {vbl_level + (range_final == 0 ? 28m : 11m)} 40u {vbl_level + (range_final == 0 ? 28m : 11m)} 40.0005u {vbl_level + threshold})
Rvth vth_src vth 10k

* POL starts opposite to the strip's charge and is set right at 20 us; RANGE likewise at 40 us
Vpol pol_src 0 PWL(0 {(1 - pol_final)*vdd} 20u {(1 - pol_final)*vdd} 20.0005u {pol_final*vdd})
Rpol pol_src pol 1k
Vrange range_src 0 PWL(0 {(1 - range_final)*vdd} 40u {(1 - range_final)*vdd} 40.0005u {range_final*vdd})
Rrange range_src rng 1k

Xstrip in 0 strip cdet={cdet} leakage={leakage} sign={sign}
Xhit1 in 0 hit charge={0.5*fullscale} tauc={tauc} t0=38u sign={sign}
Xhit2 in 0 hit charge={0.5*fullscale} tauc={tauc} t0=58u sign={sign}

Xdut in out vth vbl pol rng en vdd 0 baltot
Xload outb out vdd 0 sg13g2_inv_1
Cload outb 0 20f

.save v(out) v(xdut.totout)
.control
set filetype=binary
tran 1n 59.5u 0 5n
write modes_out.raw v(out)
.endc
.end
