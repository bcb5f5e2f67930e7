# Device table

The table gives V_GS of the devices that set the headroom, diode-connected and fed with the Ib of codes 10 and 31
(Ib = code × 0.26 iref). It comes from the `devices` bench (benches/devices.sp) on kit devices alone, run by
`make devices`, which calls `signoff sim signoff/rakiq.toml devices` at each corner. Values are in volts.

| Device | Use | tt, code 10 | tt, code 31 | ss_cold, code 10 | ss_cold, code 31 |
|---|---|---|---|---|---|
| four nfet_01v8_lvt 100/1.5, body at source | translinear diode | 0.280 | 0.319 | 0.327 | 0.362 |
| pfet_01v8 165/1.2, well at source | translinear diode | 0.844 | 0.906 | 0.909 | 0.969 |
| nfet_01v8_lvt 30/5 | nfet sensor and copies | 0.391 | 0.440 | 0.427 | 0.473 |
| nfet_01v8 15/5 | (regular VT, for comparison) | 0.535 | 0.590 | 0.567 | 0.617 |
| pfet_01v8 15/5 | flipped-follower sensor and copies | 1.084 | 1.165 | 1.133 | 1.207 |
| pfet_01v8 75/1, at 0.4 Ib | transconductor load | 0.821 | 0.881 | 0.887 | 0.946 |
| pfet_01v8 100/0.5 | (short pfet, for comparison) | 0.778 | 0.839 | 0.852 | 0.911 |

## Translinear loop headroom

The diode branch of the loop is an nfet_01v8_lvt diode over a pfet_01v8 diode whose gate and drain sit at vss, so
it needs V_GS(n) + V_SG(p) plus the drain room of the ib1 source above it. At ss_cold and code 31 the stack is
1.332 V, which leaves 0.288 V for the DAC's ib1 output at 1.62 V (`mtl_margin_c31`). The branch fits, so the
plan's fallback (a forward-biased n-well under the loop's pfets) is not used.

The `headroom` bench reads the drain room of every current source and copy in the core, at codes 10 and 31 in
high-pass (all ports on), on the extracted core. Its row core_headroom holds the least of them at 120 mV or more.
In the sign-off run the least is 190 mV at ss_cold, the transconductor's drain at code 31. The follower's
headroom at ss_cold and code 31 was read from scratch operating points (ngspice on a copy of the functions bench's
deck, extracted core, scripts not kept) with no dc input and with 0.46 Ib either way, as V_DS less the model's
V_DSAT of each device that carries current. The least margin is 49 mV, on the amplifier's tail source at +0.46 Ib
(54 mV with the follower before its common gate went on its own source). At -0.46 Ib the port copies sit 7 to 9 mV
under V_DSAT in both followers, and the lower units of the stacked zero sink run in triode, as the lower units of
any stacked long device do. The pair's own drain room at every crossing is in the corner crossings, supply and temperature with each process.
