baltot modes: POL and then RANGE set to their values from the opposite ones, a hit 18 us after each
.param polarity=0 range=0 cdet=10p leakage=20n tauc=10n
.include benches/strip.spice
.include design/baltot.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* the operating point is set up in the opposite POL and RANGE
.param ns_polarity={1 - polarity} ns_range={1 - range}
.include benches/nodesets/channel.spice

.param pol_final = {polarity}
.param range_final = {range}
.param sign = {1 - 2*pol_final}
.param fullscale = {range_final == 0 ? 38f : 9.5f}
.param threshold = {range_final == 0 ? 11m : 28m}
.param vbl_level = 0.35

VDD vdd 0 {vdd}
Ven en 0 {vdd}
Vvbl vbl_src 0 {vbl_level}
Rvbl vbl_src vbl 10k
* the threshold follows RANGE, as the chip's DAC would
Vvth vth_src 0 PWL(0 {vbl_level + (range_final == 0 ? 28m : 11m)} 20.5u {vbl_level + (range_final == 0 ? 28m : 11m)} 20.5005u {vbl_level + threshold})
Rvth vth_src vth 10k

* POL starts opposite to the strip's charge and is set right at 0.5 us; RANGE likewise at 20.5 us
Vpol pol_src 0 PWL(0 {(1 - pol_final)*vdd} 0.5u {(1 - pol_final)*vdd} 0.5005u {pol_final*vdd})
Rpol pol_src pol 1k
Vrange range_src 0 PWL(0 {(1 - range_final)*vdd} 20.5u {(1 - range_final)*vdd} 20.5005u {range_final*vdd})
Rrange range_src rng 1k

Xstrip in 0 strip cdet={cdet} leakage={leakage} sign={sign}
Xhit1 in 0 hit charge={0.5*fullscale} tauc={tauc} t0=18.5u sign={sign}
Xhit2 in 0 hit charge={0.5*fullscale} tauc={tauc} t0=38.5u sign={sign}

Xdut in out vth vbl pol rng en vdd 0 baltot
Xload outb out vdd 0 sg13g2_inv_1
Cload outb 0 20f

.save v(out) v(xdut.totout)
.control
set filetype=binary
* The transient starts from Newton's operating point, the settled DC state of the channel in the
* opposite POL and RANGE, started from the nodesets of benches/nodesets; where Newton fails, ngspice
* falls back on a 30 us transient power-up from zero, and signoff notes it.
optran 1 0 0 10n 30u 0
tran 1n 40u 0 5n
write modes_out.raw v(out)
.endc
.end
