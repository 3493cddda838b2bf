baltot pz: charge through the current buffer later than 200 ns after a full-scale coarse hit
.param polarity=0 range=0 cdet=10p leakage=20n tauc=10n
.param totin_level=0.55
.param sign = {1 - 2*polarity}
.include benches/strip.spice

VDD vdd 0 {vdd}
Ven en 0 {vdd}
Epol pol_src 0 vdd 0 {polarity}
Rpol pol_src pol 1k
Vrange rng 0 0

Xstrip in 0 strip cdet={cdet} leakage={leakage} sign={sign}
Xhit in 0 hit charge=38f tauc={tauc} t0=200n sign={sign}

Xcsa_core in d1 csaout pzout mirp mirn casn vdd 0 csa_core
Xcsa_feedback in csaout mirp mirn casn ibfb ibstb enib boost vdd 0 csa_feedback
Xcsa_amp d1 csaout ibamp vdd 0 csa_amp
Xbuffer pzout totin pol ibcb vdd 0 current_buffer
Xbias en pol rng eni enib rdy rdyb boost mirp mirn inr ibamp ibfb ibstb ibcb ibota ibid ibblh ibcmp vdd 0 bias

* the ToT stage's input held at its level; the other bias outputs see the diodes of their blocks
Vtotin totin 0 {totin_level}
Xload_ota ibota ibota vdd vdd sg13_lv_pmos w=4u l=1u
Xload_id ibid ibid vdd vdd sg13_lv_pmos w=4u l=1u
Xload_blh ibblh ibblh vdd vdd sg13_lv_pmos w=4u l=1u
Xload_cmp ibcmp ibcmp vdd vdd sg13_lv_pmos w=4u l=1u

.save i(Vtotin)
.control
* ngspice's Newton and stepping methods do not converge on this chain, so the operating point
* is a transient from zero, in which the chain powers up and settles. It runs 60 us, because
* at ss_cold the bias lines still move by 0.1 mV after 30 us while the ready capacitor charges.
* CSAOUT then drifts by 0.6 mV in the window, which adds 2% of the hit's charge to POL 1 and
* takes it from POL 0.
optran 0 0 0 10n 60u 0
tran 0.1n 6.2u 0 0.25n
let current = i(Vtotin)
meas tran standing find current at=190n
let signal = current - standing
meas tran charge_all integ signal from=190n to=6.2u
meas tran charge_tail integ signal from=400n to=6.2u
let tail = abs(charge_tail / charge_all) * 100
let charge_fc = abs(charge_all) * 1e15
echo "charge_fc = $&charge_fc"
echo "tail_pct = $&tail"
.endc
.end
