# Configuration: a sampled project row ran at tt only

What failed: the project's row startup_forced_vpc (samples = 10) gave figures at tt only in a whole signoff
run, though the case it guards (VPG forced low with VPC held at VDD) fails at slow_cold first.

Cause: signoff runs a row with samples at the typical corner unless the row names its corners; the locked
start-up rows name all three, the project row did not.

Fix: the row names corners = ["tt", "slow_cold", "fast_hot"], as the locked start-up rows do.
