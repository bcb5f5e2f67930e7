* rakiq_follower input current follower
.subckt rakiq_follower vdd vss iin vcm ibf fsel0 fsel1 fsel2 test_en p1 p2 p3 sense

* bias
* ibf diode, input sink and feed are made of equal 4/20 units, so the feed is exactly half
xbias_diode_a ibf ibf vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low gm/I unit
xbias_diode_b ibf ibf vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low gm/I unit
xbias_feed pbias ibf vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 0.5 Ib into the pfet diode
xbias_pdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same density as the sources
* the gate capacitors filter pbias above about 50 kHz at code 10, which keeps the bias diode noise out of the ports
xbias_cap_a vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate capacitor
xbias_cap_b vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate capacitor
xcascode_feed ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ 0.125 Ib
xcascode_diode ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regular vt gives the nfet cascodes about 0.2 V of drain room

* input branch
* the common gate runs at 2 Ib for twice the input conductance. the return source feeds 1 Ib of it at the drain,
* so the pfet mirror carries Ib minus the electrode current. in band-pass, where port 1 is the only port on, the
* return source is off and the whole chain runs at 2 Ib. each class-a copy's second harmonic goes as its current
* swing over its bias times its lag, so the port's second harmonic falls by more than half, and the band-pass
* output's no longer rests on the core's cancelling it when warm. the current that ports 2 and 3 leave idle pays
* for it, so the worst function's power does not change
xsink_a iin ibf vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, 2 Ib, low gm/I for noise
xsink_b iin ibf vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, 2 Ib, low gm/I for noise
xsink_c iin ibf vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, 2 Ib, low gm/I for noise
xsink_d iin ibf vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, 2 Ib, low gm/I for noise
xreturn pdiode pbias return_source vdd sky130_fd_pr__pfet_01v8 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 1 Ib, long for low noise; off in band-pass
* the pair's input device drains into this gate, so its drain room is the pair's v_sg less this v_gs. the pfet's
* v_sg falls faster when hot, and slow nfets hold v_gs high, so the common gate sits on its own source in a deep
* n-well, which drops the body effect. at the same w/l the lvt device's v_gs falls as l grows from 0.15 um, by
* about 90 mV at 0.3 um (ss, 70 C), and the gate keeps the inversion level, and so the ports' distortion, of a
* minimum-length one
xcommon_gate pdiode drive iin iin sky130_fd_pr__nfet_01v8_lvt w=2.75 l=0.3 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ body on source, deep n-well; pair keeps 200 mV at ss, 1.62 V, 70 C
* the series triode damps the input capacitor against the rising input impedance with no source capacitance.
* its gate on tail makes its resistance fall with Ib, as the input impedance does
xinput_damp iin tail input_rc vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.6 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ about 9 kOhm at code 10, holds the no-source margin against the wide pair
xinput_cap input_rc vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7 pF keeps 50 degrees or more with no source capacitance

* regulation amplifier
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=58.5 l=5 ad=16.965 as=16.965 pd=117.58 ps=117.58 $ 1.95 Ib, bandwidth for the common gate's gate
* the pair is drawn in two fingers sharing the drain, which keeps the drive node's junction at the narrow pair's.
* wider pairs or larger loads peak the ports at 1 MHz
xpair_ref amp_diode vcm tail tail sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=9.28 as=13.92 pd=33.16 ps=49.74 $ 32 um2 for offset, short l for headroom at ss_cold; own n-well tied to tail
xpair_in drive sense tail tail sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=9.28 as=13.92 pd=33.16 ps=49.74 $ matches the reference side
xload_diode amp_diode amp_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong inversion for low noise
xload drive amp_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the load diode
* the reference sink is larger than the zero sink. the extra current on the diode side makes up for the load copy's
* higher drain voltage, which holds iin within 5 mV of vcm
xreference_sink amp_diode ibf vss vss sky130_fd_pr__nfet_01v8_lvt w=1.02 l=20 ad=0.2958 as=0.2958 pd=2.62 ps=2.62 $ about 0.1 Ib, centres iin on vcm

* zero of the amplifier
* the diode from drive into a capacitor sets a gain of about 18 above 15 kHz, flat to a few MHz, so the source
* capacitance is the loop's dominant pole. its current, about 0.025 Ib, against the pair's sets that gain, because
* the pair keeps its drain room at every corner and its output conductance stays well under the diode's
xzero_diode drive drive zero vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, weak inversion; drive node capacitance
* units of 1.25 um track the 4 um bias units across process. narrower ones drift by up to half from ss to ff, and
* the gain and the ports' peaking at 1 MHz drift with them
xzero_sink zero ibf zero_stack1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ wide enough to follow the bias units across process
xzero_sink_b zero_stack1 ibf zero_stack2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xzero_sink_c zero_stack2 ibf zero_stack3 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xzero_sink_d zero_stack3 ibf zero_stack4 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xzero_sink_e zero_stack4 ibf vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xzero_cap zero vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF, zero near 6 kHz at code 10, well below the loop crossover

* pfet mirror
* w/l of 120 at l 0.5 keeps the common gate 0.12 V of drain room at ss_cold, code 31, and 87 mV in band-pass,
* where the mirror carries 2 Ib
xmirror_diode pdiode_top pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 30 um2, gate line near 10 MHz at code 10
xmirror_diode_cas pdiode pbias pdiode_top vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ low-voltage cascode
xmirror_copy pcopy_top pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matches the diode
xmirror_copy_cas ndiode pbias pcopy_top vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ low-voltage cascode

* nfet mirror
* diode and four copies share one gate line. 2/4 doubles the area and raises the inversion level, which matches
* better than the same area at 2/2 or more current at 2.4/2, at twice the gate on the line
xcopy_diode ndiode_mid ndiode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 um2, port matching
xcopy_diode_cas ndiode ncas ndiode_mid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low-voltage cascode

* port 1 copies
xcopy_p1 mid_p1 ngate_p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the diode
xcopy_p1_cas p1 ncas mid_p1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low-voltage cascode
xsource_p1 p1 pgate_p1 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ cancels the copy bias
xcopy_extra mid_extra ngate_extra vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second unit of the doubled copy
xcopy_extra_cas p1 ncas mid_extra vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low-voltage cascode
xsource_extra p1 pgate_extra vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ cancels the copy bias

* port 2 copy
xcopy_p2 mid_p2 ngate_p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the diode
xcopy_p2_cas p2 ncas mid_p2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low-voltage cascode
xsource_p2 p2 pgate_p2 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ cancels the copy bias

* port 3 copy
xcopy_p3 mid_p3 ngate_p3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the diode
xcopy_p3_cas p3 ncas mid_p3 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low-voltage cascode
xsource_p3 p3 pgate_p3 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ cancels the copy bias

* port 3 reaches out directly while the filtered current passes the f-stage's sensors, so p3 gets a matching lag.
* the cap sits on the cascode source, whose 1/gm scales with Ib like the sensors' poles. it is sized on the
* extracted core, and more than 1.4 pF takes the band-stop's 10 f0 level below its template at ff_hot
xdelay_p3 mid_p3 vss sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3 $ 1.4 pF, all-pass ripple and notch depth

* port switches
* each gate switch passes the nfet mirror's gate line to a copy's gate, with its own gate at vdd. the line stands
* highest at code 31 in band-pass, where the chain runs at 2 Ib: 0.735 V at ss, 1.62 V, 0 C, where a regular-vt
* switch sits under its threshold with its body effect. an lvt switch's v_th falls as it lengthens (74 mV of drive
* there at l 0.15, 177 mV at 0.35, 207 mV at 0.5), and its gate adds to the line's capacitance, which lags the
* ports, so it is as short as holds 160 mV. the source switches, the off switches and the logic are minimum size
xgate_on_p1 ndiode on_p1 ngate_p1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 177 mV over v_th at ss, 1.62 V, 0 C, code 31
xgate_off_p1 ngate_p1 off_p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_on_p1 pbias on_p1 pgate_p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_off_p1 pgate_p1 on_p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_on_extra ndiode on_extra ngate_extra vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 177 mV over v_th at ss, 1.62 V, 0 C, code 31
xgate_off_extra ngate_extra off_extra vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the second unit's source is on in all-pass with its copy, and in band-pass alone, where it cancels the 2 Ib bias
* of port 1's single copy
xsource_on_extra pbias source_extra_on pgate_extra vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_off_extra pgate_extra source_extra_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the return source is switched at its source, so its gate stays on pbias with the port sources': a switch on its
* gate added 0.002 deg to port 3's phase at 100 kHz in high-pass. the switch's drop takes about 0.2% off its current
xreturn_switch return_source narrow vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for a small drop
xgate_on_p2 ndiode on_p2 ngate_p2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 177 mV over v_th at ss, 1.62 V, 0 C, code 31
xgate_off_p2 ngate_p2 off_p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_on_p2 pbias on_p2 pgate_p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_off_p2 pgate_p2 on_p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_on_p3 ndiode on_p3 ngate_p3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 177 mV over v_th at ss, 1.62 V, 0 C, code 31
xgate_off_p3 ngate_p3 off_p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_on_p3 pbias on_p3 pgate_p3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_off_p3 pgate_p3 on_p3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input inverters
xinv_fsel2_p fsel2_n fsel2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_fsel2_n fsel2_n fsel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_fsel0_p fsel0_n fsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_fsel0_n fsel0_n fsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_test_p test_n test_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_test_n test_n test_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fsel1 and fsel0 both low
xnone_p1 none_top fsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnone_p2 none fsel0 none_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnone_n1 none fsel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnone_n2 none fsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsome_p some none vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsome_n some none vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* all-pass, fsel 100
xallpass_p1 allpass_n fsel2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xallpass_p2 allpass_n none vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xallpass_p3 allpass_n test_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xallpass_n1 allpass_n fsel2 allpass_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xallpass_n2 allpass_s1 none allpass_s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xallpass_n3 allpass_s2 test_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon_extra_p on_extra allpass_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon_extra_n on_extra allpass_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band-pass group, fsel 001 to 011
xbandpass_p1 bandpass_n fsel2_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbandpass_p2 bandpass_n some vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbandpass_p3 bandpass_n test_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbandpass_n1 bandpass_n fsel2_n bandpass_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbandpass_n2 bandpass_s1 some bandpass_s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbandpass_n3 bandpass_s2 test_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* port 1 enable
xon_p1_p1 on_p1 bandpass_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon_p1_p2 on_p1 allpass_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon_p1_n1 on_p1 bandpass_n on_p1_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon_p1_n2 on_p1_s allpass_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_p1_p off_p1 on_p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_p1_n off_p1 on_p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* port 2 enable, fsel 000 and 010
xoff_p2_p1 off_p2 fsel2_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_p2_p2 off_p2 fsel0_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_p2_p3 off_p2 test_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_p2_n1 off_p2 fsel2_n off_p2_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_p2_n2 off_p2_s1 fsel0_n off_p2_s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_p2_n3 off_p2_s2 test_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon_p2_p on_p2 off_p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon_p2_n on_p2 off_p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* high-pass group, fsel 010 and 011
xhighpass_p1 highpass_n fsel2_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhighpass_p2 highpass_n fsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhighpass_p3 highpass_n test_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhighpass_n1 highpass_n fsel2_n highpass_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhighpass_n2 highpass_s1 fsel1 highpass_s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhighpass_n3 highpass_s2 test_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* port 3 enable
xon_p3_p1 on_p3 highpass_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon_p3_p2 on_p3 allpass_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon_p3_n1 on_p3 highpass_n on_p3_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon_p3_n2 on_p3_s allpass_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_p3_p off_p3 on_p3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_p3_n off_p3 on_p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second unit on port 1 off
xoff_extra_p off_extra on_extra vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_extra_n off_extra on_extra vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band-pass alone: port 1 on and port 3 off, so narrow_n is low
xnarrow_p1 narrow_n on_p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnarrow_p2 narrow_n off_p3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnarrow_n1 narrow_n on_p1 narrow_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnarrow_n2 narrow_s off_p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xnarrow_inv_p narrow narrow_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnarrow_inv_n narrow narrow_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second unit's source on in all-pass or band-pass alone
xsource_extra_p1 source_extra_on allpass_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource_extra_p2 source_extra_on narrow_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource_extra_n1 source_extra_on allpass_n source_extra_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_extra_n2 source_extra_s narrow_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
* the common gate's p-well against its deep n-well, about 30 um2 and 22 um of edge
cw_iin_well iin vdd 20f
cw_pbias pbias vss 10f
cw_ncas ncas vss 10f
cw_drive drive vss 2f
cw_tail tail vss 2f
cw_amp_diode amp_diode vss 10f
cw_zero zero vss 2f
cw_input_rc input_rc vss 2f
cw_zero_stack1 zero_stack1 vss 2f
cw_zero_stack2 zero_stack2 vss 2f
cw_zero_stack3 zero_stack3 vss 2f
cw_zero_stack4 zero_stack4 vss 2f
cw_pdiode pdiode vss 10f
cw_pdiode_top pdiode_top vss 2f
cw_pcopy_top pcopy_top vss 2f
cw_ndiode ndiode vss 10f
cw_ndiode_mid ndiode_mid vss 2f
cw_mid_p1 mid_p1 vss 2f
cw_mid_extra mid_extra vss 2f
cw_mid_p2 mid_p2 vss 2f
cw_mid_p3 mid_p3 vss 2f
cw_ngate_p1 ngate_p1 vss 2f
cw_ngate_extra ngate_extra vss 2f
cw_ngate_p2 ngate_p2 vss 2f
cw_ngate_p3 ngate_p3 vss 2f
cw_pgate_p1 pgate_p1 vss 2f
cw_pgate_extra pgate_extra vss 2f
cw_pgate_p2 pgate_p2 vss 2f
cw_pgate_p3 pgate_p3 vss 2f
cw_fsel2_n fsel2_n vss 10f
cw_fsel0_n fsel0_n vss 2f
cw_test_n test_n vss 10f
cw_none_top none_top vss 2f
cw_none none vss 2f
cw_some some vss 2f
cw_allpass_n allpass_n vss 10f
cw_allpass_s1 allpass_s1 vss 2f
cw_allpass_s2 allpass_s2 vss 2f
cw_bandpass_n bandpass_n vss 2f
cw_bandpass_s1 bandpass_s1 vss 2f
cw_bandpass_s2 bandpass_s2 vss 2f
cw_on_p1 on_p1 vss 2f
cw_on_p1_s on_p1_s vss 2f
cw_off_p1 off_p1 vss 2f
cw_on_extra on_extra vss 2f
cw_off_extra off_extra vss 2f
cw_off_p2 off_p2 vss 2f
cw_off_p2_s1 off_p2_s1 vss 2f
cw_off_p2_s2 off_p2_s2 vss 2f
cw_on_p2 on_p2 vss 2f
cw_highpass_n highpass_n vss 2f
cw_highpass_s1 highpass_s1 vss 2f
cw_highpass_s2 highpass_s2 vss 2f
cw_on_p3 on_p3 vss 2f
cw_on_p3_s on_p3_s vss 2f
cw_off_p3 off_p3 vss 2f
cw_return_source return_source vss 2f
cw_narrow narrow vss 2f
cw_narrow_n narrow_n vss 2f
cw_narrow_s narrow_s vss 2f
cw_source_extra_on source_extra_on vss 2f
cw_source_extra_s source_extra_s vss 2f
.ends rakiq_follower
