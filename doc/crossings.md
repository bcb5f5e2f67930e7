# Crossings of the corners

The three sign-off corners pair slow transistors with the cold end, low supply and high capacitance, and fast
transistors with the hot end, high supply and low capacitance. The crossings below pair them otherwise, to see
whether a block stops working between the corners. They are the corners of benches/crossings.toml, run by
`make crossings` with the drawn core's capacitance-only extraction and the other blocks as schematics, once,
outside CI. Slow and cold is the ss_cold corner itself.

| Crossing | functions | Band-pass f0, Q | Test-mode error, start | Core HD2 at 0.46 Ib | Follower at 1 MHz, HD2 | Power-up settling |
|---|---|---|---|---|---|---|
| fast and hot at low supply (ff, 70 C, 1.62 V, cap low) | 4 (band-stop -1.17 dB at 10 f0) | 110.0 kHz, 1.057 | 0.87%, 2.1 periods | 0.45% | -0.82 dB, 1.34% | 626 us |
| slow and cold, low capacitance (ss, 0 C, 1.62 V, cap low) | 5 | 106.4 kHz, 1.058 | 1.99%, 1.2 periods | 0.66% | 0.28 dB, 1.48% | 738 us |
| fast and hot, high capacitance (ff, 70 C, 1.98 V, cap high) | 5 | 90.2 kHz, 0.987 | 0.01%, 2.1 periods | 0.38% | -0.68 dB, 1.70% | 839 us |

Three figures miss at the crossings. At fast and hot with 1.62 V the follower's ports fall 0.82 dB at 1 MHz
(against 0.5 dB), and the band-stop, carried by port 3 alone at 10 f0, falls 1.17 dB against its 1 dB template. The
follower's common gate and amplifier tail have the least drain room at the low supply, and the fast devices' larger
junction capacitance then lowers the follower's bandwidth. At fast and hot with high capacitance the ports fall
0.68 dB at 1 MHz. At slow and cold with low capacitance the core's second harmonic is 0.66% against the 0.65% of its
row. These cases are listed on signoff/pending as crossing rows; they are not yet mended.
