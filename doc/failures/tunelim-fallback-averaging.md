# tunelim: the trips in fallback early by up to 9 mV (the averaging arms' current)

Seen: tunelim deck with the version-4 taps (thresholds 0.22 / 0.50 V), schematic, 23 Dec 2026
07:09-07:22 UTC: in differential mode every trip within 3.3 mV of the taps' difference, but in
fallback lim_lo asserted early by 6.1 mV (tt), 8.6 mV (slow), 9.1 mV (tt at 125 C), and 9.31 mV on
the drawn cell at slow (`signoff run signoff/pump.toml`, 07:12), against the row tunelim_trip's
10 mV; lim_hi in fallback early by up to 7.6 mV on the drawn cell. The version-3 taps gave the same
pattern (6.4 mV at tt, 9.69 mV drawn at slow).

Cause: each comparator averages two follower outputs through a pair of 140 kohm arms. In fallback
(vn at vss) the two pairs carry unequal voltages, about 0.58 V across lim_lo's Y pair against
0.14 V across its X pair, so about 2 uA flows through one pair and 0.5 uA through the other, out of
5 uA followers: the followers' VGS shift by different amounts and X - Y moves. Not the cause:
the followers' drain voltages (lim_lo's followers at L = 1 um, W = 16 um changed the error at slow
by 0.02 mV).

Tried: twice the follower current (sources W = 8 um): 9.1 -> 4.6 mV at tt, 125 C, for 24 uA more.
Fix: each arm two rhigh of 100 um in series (280 kohm), in both comparators: 9.1 -> 3.1 mV (tt,
125 C), 8.6 -> 4.5 mV (slow), 6.1 -> 2.3 mV (tt), 5.6 -> 1.5 mV (fast), schematic; on the drawn
cell 3.11 / 5.14 / 1.76 mV (tt / slow / fast, `signoff run signoff/pump.toml`, 07:27-07:31 UTC),
with no change of current and 5.6 % more area (23,367 against 22,124 um2).
