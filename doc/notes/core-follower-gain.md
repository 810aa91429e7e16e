# Follower gain lost to output conductance

## Cause

The first conveyor gave a follower gain of 0.987 at typical, 1.3 % short of unity against a 1 % budget. The body effect was already removed, so the loss came from output conductance. Three terms dominated at 15.9 kOhm: the input NMOS follower MN1 (its Vds moved with Y), its two NRX sinks (0.09 uS each at 0.6 V), and the 1 um output NMOS MN2 (0.35 uS against 62 uS of gm). The sinks alone cost 1.4 % on the MP2 gate path.

## Fix

MN1 and MP1 each got a cascode whose gate is on the opposite follower output (XKN on B, XKP on A), so both Vds values now follow Y. The sinks got a cascode (XAC) on VCN with its source near 0.2 V, which still leaves room at Y = 1.4 V at slow_cold. MN2 went to l = 1.5 um. The gain is now 0.9953 at typical, 0.9947 at slow_cold and 0.9954 at fast_hot (conv_rx, 15.9 kOhm).

At 9.7 kOhm the gain is 0.9906 at typical and 0.9865 at fast_hot, because gds grows faster with current than gm does. You should treat the upper tuning end as marginal until this is improved.
