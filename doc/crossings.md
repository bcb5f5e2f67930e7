# Crossings of the corners

The three corners of the sign-off pair slow transistors with the cold end, low supply and high capacitance, and fast
transistors with the hot end, high supply and low capacitance. The crossings below were run once, outside CI, on the
schematic with the design of this revision, to see whether a block stops working between the corners.

| Crossing | How it was run | functions | Band-pass f0, Q | Test-mode error |
|---|---|---|---|---|
| fast and hot at low supply (ff, 70 C, 1.62 V, cap low) | `signoff sim ... --corner ff_hot --at vdd=1.62` | 4 (all-pass phase drop 46 deg from ideal at 3 f0) | 112.5 kHz, 0.991 | 0.63% |
| slow transistors, low capacitance (ss, 0 C, 1.62 V, cap low) | run.sp of ss_cold with the cap-low includes | 3 (high-pass and all-pass phase at 3 f0) | 103.2 kHz, 1.058 | 1.56% |
| fast transistors, high capacitance (ff, 70 C, 1.98 V, cap high) | run.sp of ff_hot with the cap-high includes | 5 | 92.6 kHz, 0.943 | 0.21% |

The follower's loop holds 52.6 deg with no source capacitance and 81.3 deg with 50 pF at the first crossing. Where
the count drops below five, the cause is the input follower's lag above f0 (about 40 degrees at 3 f0), which leaves
the high-pass and all-pass phase checks with no margin once f0 rises against the transistors' speed. These cases
stand in signoff/pending. Slow and cold is the ss_cold corner itself.
