* rf_match: the benches' RF match, one copy for every bench (the balun and the match come from the
* bench, through 50 ohm sources). From each 25 ohm half of the 50 ohm differential source (a_p, a_n), a
* 4 pF coupling capacitor to the gate (g_p, g_n), and a 50 ohm termination across the gates, noiseless
* so that a .noise run counts the source alone (a transient has no device noise: the flag changes
* nothing there). 4 pF, not the first cut's 2 pF: at 2.4 GHz 2 pF (33 ohm) divided the source to 0.41
* of its open-circuit voltage against 0.5, which cost 1.8 dB of noise figure. 10 pF gained 0.35 dB more
* than 4 pF (noise bench at tt and slow_hot) but the gates' bias could not settle for the wake: at enable
* bias_gen's M1 replica charges both couplings through RG (about 180 uA for 2 x 10 pF took over 150 ns at
* slow_cold). RG (3.3 kohm) sets a 13 ns time constant with 4 pF.
.subckt rf_match a_p a_n g_p g_n
c_p a_p g_p 4p
c_n a_n g_n 4p
rterm g_p g_n 50 noisy=0
.ends rf_match
