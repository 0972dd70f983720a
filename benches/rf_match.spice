* rf_match: the benches' RF match, one copy for every bench (the balun and the match come from the
* bench, through 50 ohm sources). From each 25 ohm half of the 50 ohm differential source (a_p, a_n), a
* 10 pF coupling capacitor to the gate (g_p, g_n), and a 50 ohm termination across the gates, noiseless
* so that a .noise run counts the source alone (a transient has no device noise: the flag changes
* nothing there). 10 pF, not the first cut's 2 pF: at 2.4 GHz 2 pF (33 ohm) divided the source to 0.41
* of its open-circuit voltage against 0.5, which cost 1.8 dB of noise figure; 10 pF (6.6 ohm) costs
* about 0.2 dB. The gates' bias then settles through RG and 10 pF, so RG is sized for that in gm_stage.
.subckt rf_match a_p a_n g_p g_n
c_p a_p g_p 10p
c_n a_n g_n 10p
rterm g_p g_n 50 noisy=0
.ends rf_match
