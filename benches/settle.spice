* standby start of the function, power and ripple benches, the model bench's channel runs and the records
* These transients start with EN low and enable the channel at 0.5 us, so that the channel's own
* ready sequence settles it, and a bench's first hit comes at t_start. The standby channel converges
* by source stepping. The benches that start enabled take Newton's operating point from the
* nodesets of benches/nodesets instead (matching, fullscale, modes).
.param t_start=20u
