# Known-answer cases: a start's final value taken before its tail had died

What failed: a first version of the release case for benches/measure/settle.py (three releases 12 us apart,
the slowest output settling with a 1.5 us time constant) read 6.81 us where 6.91 us (3 tau ln 100) was
expected (`python3 -m pytest -q tests`, 2026-12-25).

Cause: the final value is the mean of the last 2 us before the next hold. At 10-12 us after its release the
slow output was still 0.1% short of its end value, and a band of +-1% around a final that low is crossed
earlier. The script was right; the case was too short for its own time constant.

Fix: the cases place their holds 18 us apart, so each tail is down to 2e-5 before its final window. The
benches' starts are 14 us apart. In startup_upset at slow_cold (seed 6, the worst start, 8.18 us) every
output is within 2e-6 of its final value 10 us after each release, and each final matches the held run's
within 1e-8 (`signoff sim signoff/pudgem.toml startup_forced startup_enable startup_upset --corner
tt,slow_cold,fast_hot`, 2026-12-25).
