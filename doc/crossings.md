# Crossings of the corners

The three sign-off corners pair slow transistors with the cold end, low supply and high capacitance, and fast
transistors with the hot end, high supply and low capacitance. The crossings below were run once, outside CI, on the
schematic of this revision, to see whether a block stops working between the corners. Slow and cold is the ss_cold
corner itself.

| Crossing | How it was run | functions | Band-pass f0, Q | Test-mode error |
|---|---|---|---|---|
| fast and hot at low supply (ff, 70 C, 1.62 V, cap low) | `signoff sim ... --corner ff_hot --at vdd=1.62` | 5 | 112.0 kHz, 1.000 | 0.36% |
| slow transistors, low capacitance (ss, 0 C, 1.62 V, cap low) | ss_cold's run.sp with the cap-low includes, then the post scripts | 5 | 103.1 kHz, 1.061 | 1.29% |
| fast transistors, high capacitance (ff, 70 C, 1.98 V, cap high) | ff_hot's run.sp with the cap-high includes, then the post scripts | 5 | 92.2 kHz, 0.953 | 0.01% |

At the first crossing the follower's loop keeps 47.9 deg with no source capacitance (code 31) and 75.9 deg with
50 pF. An earlier revision, whose follower lagged 12 degrees at f0, lost the high-pass and all-pass phase checks at
the second crossing and the all-pass at the first; the faster follower mended both. The capacitor corners cannot be
crossed by `signoff sim` (its --at sets deck parameters only), which is why those two were run from edited decks.
