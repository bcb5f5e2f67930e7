# Device table

The table gives V_GS of the devices that set the headroom, diode-connected and fed with the Ib of codes 10 and 31
(Ib = code × iref/4). It comes from the `devices` bench (benches/devices.sp), run on the schematic with
`signoff sim signoff/rakiq.toml devices --corner tt,ss_cold,ff_hot`. Values are in volts.

| Device | Use | tt, code 10 | tt, code 31 | ss_cold, code 10 | ss_cold, code 31 |
|---|---|---|---|---|---|
| nfet_01v8_lvt 100/1.5, body at source | translinear diode and follower | 0.327 | 0.368 | 0.369 | 0.408 |
| pfet_01v8 300/0.5, well at source | translinear diode and follower | 0.723 | 0.778 | 0.798 | 0.852 |
| nfet_01v8_lvt 15/5 | sensor and copies | 0.419 | 0.473 | 0.453 | 0.504 |
| nfet_01v8 15/5 | (regular VT, for comparison) | 0.533 | 0.588 | 0.565 | 0.615 |
| pfet_01v8 15/5 | flipped-follower sensor and copies | 1.081 | 1.162 | 1.130 | 1.204 |
| pfet_01v8 75/1, at 0.4 Ib | transconductor load | 0.819 | 0.879 | 0.885 | 0.944 |
| pfet_01v8 100/0.5 | (short pfet, for comparison) | 0.776 | 0.837 | 0.850 | 0.909 |

## Translinear loop headroom

The diode branch of the loop is an nfet_01v8_lvt diode over a pfet_01v8 diode whose gate and drain sit at vss, so
it needs V_GS(n) + V_SG(p) plus the drain room of the ib1 source above it. At ss_cold and code 31 the stack is
1.259 V, which leaves 0.361 V for the DAC's ib1 output at 1.62 V (`mtl_margin_c31`). The branch fits, so the plan's
fallback (a forward-biased n-well under the loop's pfets) is not used. The plan's branch (a source and a sink around
the two diodes) needed 1.49 V, and putting the pfet diode's gate and drain at vss removes the sink and the driver
of Y.

The `headroom` bench reads the drain room of every current source and copy in the core, at codes 10 and 31 in
high-pass (all ports on). At ss_cold the smallest values are 0.198 V (the flipped-follower sensor, code 10),
0.199 V (the transconductor's drain, code 31) and 0.357 V (the DAC's ib1 output, code 31), against about 0.1 V
that a device in weak inversion needs. The follower's headroom at ss_cold and code 31 comes from block-level runs of
the follower alone, whose decks are not kept in the project: its common-gate device has 0.138 V against a V_DSsat of
0.048 V and its amplifier tail 0.147 V against 0.088 V.
