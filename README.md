# haavi-fabric

haavi-fabric is a hybrid integer-N PLL on IHP SG13G2 that makes the 1.75 to 3.5 GHz fabric clock of a network-switch die from a 125 MHz reference, in 250 MHz steps (N = 2M, M = 7 to 14). The proportional path is analog: a tri-state PFD drives a charge pump into a series resistor on the ring's fine control. The integral path is digital: the net PFD pulses charge a pseudo-differential time-to-voltage converter (TVC) that is reset every reference cycle, a 4-bit asynchronous SAR converts it, an accumulator in logic integrates the code at 125 MHz, a first-order delta-sigma passes its fraction to the LSB, and a 10-bit current-steering DAC applies the result to the ring tail through a 31 ns RC on the ring's DAC mirror gates, which averages the dither. The oscillator is a three-stage npn13G2 CML ring with 16 bands. The ring and CML run from 2.5 V (vcml) and the CMOS from 1.2 V (vdd). It is a pre-silicon design, at transistor level in every analog block.

```
ref ─► PFD ─up/dn─► CP ─► R ∥ C3 ─► vfine ──────────────┐
        │             ▲ cp_mode, cp_trim                ▼
        └─up/dn─► TVC ─► SAR ─code─► logic ─dac─► DAC ─► ring ─► c2c ─► clk_out
                                      ▲  │ band         ▲  │
                          meas_count  │  └──────────────┘  ▼
fb ◄─ counter (P, S, measure) ◄─ prescaler /2/3 ◄─ c2c ◄─ CML /2
```

The integral path follows the charge-pump TVC and SAR converter of A 74.9 dB SNDR 1 MHz Bandwidth 0.9 mW Delta-Sigma Time-to-Digital Converter Using Charge Pump and SAR ADC (ISCAS 2016), with three changes. Its DTC is dropped, because the loop's own feedback edge closes the time-domain feedback. Its integrator is reset every cycle, so the accumulator in logic is the integrator. It samples at the 125 MHz reference instead of 200 MHz.

## Results

All figures come from the schematic netlists (estimated wire loads, no extracted layout) in ngspice. Where the run column says sign-off run, the figure comes from `signoff run signoff/haavi.toml` through .ci/run on a clean clone of commit 086ab39, which ended in SIGNOFF OPEN with every failure on the pending list; the other runs are named. Figures of the model bench come from the loop model on parameters that the bench measures on the schematic at its corner, with the logic's RTL choosing the trim and gain; every other figure comes from a transistor-level simulation of the schematic. Corners: tt (1.2 V, 2.5 V, 27 °C), ss (1.14 V, 2.375 V, 105 °C, wcs passives and HBT) and ff (1.26 V, 2.625 V, −40 °C, bcs). Rows not listed here, and every row marked pending, stand in signoff/pending with their reasons.

| Row | Limit | tt | ss | ff | Run | State |
| --- | --- | --- | --- | --- | --- | --- |
| range_low (GHz) | ≤ 1.75 | 1.020 | 0.769 | 1.411 | ring bench, sign-off run | met |
| range_high (GHz) | ≥ 3.5 | 4.896 | 3.878 | 5.933 | ring bench, sign-off run | met |
| band_overlap (%) | ≥ 3 | 10.83 | 10.04 | 10.06 | ring bench, sign-off run | met |
| divider_headroom (miscounts) | 0 | 0 | 0 | 0 | chain bench, sign-off run, ring at band 15, DAC 1023, vfine at vdd, M = 7 and 14 | met |
| tvc_transfer (%) | ≤ 10 | 6.05 | 12.59 | 14.92 | tdc bench, sign-off run, against the source's DC current and the held node's 1 MHz capacitance from ±5 ps | pending |
| static_phase_error (ps) | ≤ 25, 20 samples | worst 16.67 (samples 14, 19 and 20), the twenty from 3.33 to 16.67, each the far end of its bisection bracket | | | tdc bench, sign-off run, 20 mismatch samples | met |
| lock_typical | locked | 1 | | | loop bench, sign-off run, schematic | met |
| power (mW) | ≤ 40 | 13.599 | | | same loop run, the transistor run's last nine cycles | met |
| lock_corners | locked | 1 | 1 | 1 | same loop bench at each corner | met |
| lock_cycles | 1 | 1 | 1 | 1 | same loop bench, the transistor run | met |
| model_agreement (%) | ≤ 20 | 6.40 | 10.51 | 7.94 | loop bench, sign-off run: the model on the bench's own gains against the transistor run | met |
| bandwidth_m7 / m14 (MHz) | 2 to 4 | 3.33 / 3.37 | 3.53 / 3.56 | 3.31 / 3.36 | model bench, sign-off run, with the logic's own trim and gain | met |
| phase_margin_m7 / m14 (°) | ≥ 50 | 70.0 / 70.5 | 70.4 / 70.7 | 71.6 / 71.9 | model bench, sign-off run | met |
| cold_lock (µs) | ≤ 20 | 16.40 | 16.43 | 16.98 | model bench, sign-off run, RTL in Icarus around the model's plant, worst M | met |
| random_jitter (ps) | ≤ 8 | 7.86 | 5.76 | 8.89 | model bench, sign-off run, estimate from .noise and ISF | pending at ff |
| reference_spur (dBc) | ≤ −35 | −67.58 | −59.25 | −57.86 | spur bench, sign-off run, schematic | met |
| logic_bench failures | 0 | 1 (drift case) | | | logic bench, sign-off run | pending |
| logic_slow_reference, logic_reset | 1, 0 | 1, 0 | | | logic bench, sign-off run | met |
| drift_dac_held (own row) | 1 | 1 | not measured | 1 | model bench, sign-off run (101.3, 346.2 codes of margin at tt, ff) | pending at ss |
| supply_jitter (ps, stretch) | ≤ 3 | 112 | 96 | 134 | model bench, sign-off run | stretch, missed |
| pump_dc_mismatch (%, own row) | ≤ 10 | 2.38 | 1.93 | 3.23 | cp_modes bench, sign-off run | met |
| bias_start (own row) | 1 | 1 | 1 | 1 | bias_startup bench, sign-off run | met |
| lv_stress (V, own row) | ≤ 1.32 | 1.207 | 1.149 | 1.262 | bias_startup bench, sign-off run | met |
| clock_duty (%, own row) | 45 to 55 | 51.21 | 52.65 | 50.40 | clock bench, sign-off run | met |
| clock_rail_gap (%, own row) | ≤ 10 | −1.80 | 3.41 | −1.96 | clock bench, sign-off run | met |
| tdc_code_follows (own row) | 1 at −40 and 105 °C, 1.14 and 1.26 V | 1, 1, 1, 1 | 1, 1, 1, 1 | 1, 1, 1, 1 | tdc bench's code deck, sign-off run, from a supply ramp at −40 °C with tt and ss MOS | met |
| tvc_reset_end (ns, own row) | ≤ 7.5 | 5.04 | 6.86 | 3.82 | tdc bench, sign-off run, latest over the sweep's cycles | met |
| tvc_reset_length (ns, own row) | ≥ 1 | 1.53 | 2.02 | 1.15 | tdc bench, sign-off run, shortest over the sweep's cycles | met |
| dac_monotonic (own row) | 1, 20 samples | 0 in every sample | | | dac bench, sign-off run, 20 mismatch samples | pending |
| dac_dnl (LSB, own row) | ≤ 1, 20 samples | worst 19.72 (sample 18), the twenty from 2.38 | | | dac bench, sign-off run, 20 mismatch samples | pending |

The clock bench drives the clock-output c2c at 3.5 GHz with a differential sine through 600 Ω whose levels are the ring's own outputs at the corner, taken from the ring bench's deck run alone at the band and DAC code of 3.5 GHz (at tt 2.274 to 2.455 V). clk_out drives the input of a kit buf_16 as the clock-tree root and 50 fF. clock_rail_gap is the larger gap of clk_out's high level to vdd and of its low level to ground, in percent of vdd, and a negative value means the edges ring past the rails. At the crossings the rows read duty 51.45 and 52.31% and rail gap −0.09 and −1.98% (ss with −40 °C and the high supplies, where the ring has no operating point and the ss levels are moved with vcml, and ff with 105 °C and the low supplies). lv_stress is the largest voltage across the gate-source, gate-drain, gate-bulk or drain-source terminals of every 1.2 V MOS that the power-up bench finds in its flattened deck, in either ramp order. It reads 1.177 V at the ff hot crossing and 1.342 V at the ss cold crossing, on the clock-tree buffer (pending).

Loop bench figures from the sign-off run of 7f7e3b5 (schematic), before the PFD's cross-coupled output pairs:

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| band, DAC preset, settled accumulator (code and fraction) | 10, 151, 151.80 | 13, 782, 783.59 | 6, 197, 197.45 |
| pump trim and accumulator gain (design rule on the bench's own fit) | 21, 20 | 31 (top code), 32 | 18, 17 |
| SAR codes per 100 ps (straight line through the corner's probes) | 4.27 | 3.83 | 4.51 |
| mean offset of vfine in lock, PFD and pump alone (mV) | +0.066 | +1.274 | −0.287 |
| start-up steps on the ring's DAC filter node (µV) | 99.3 | 92.1 | 188.4 |
| fb rise, 20 to 80% (ps) | 27.7 | 37.7 | 21.1 |
| frequency gap to the fit at the settled code (MHz), limit a quarter LSB | −0.078 | 0.040 | −0.124 |
| transistor run's first fb edge from its prediction (ps) | 1.31 | −0.92 | 1.61 |
| settling run, first and last error (ps) | 101.5, −12.4 | 100.6, −16.7 | 100.7, −18.3 |
| settling run locked (last 20 of 36 cycles within ±25 ps) | 1 | 1 | 1 |
| transistor run, drift before the step (ps per cycle), limit 0.5 | 0.28 | 0.40 | 0.43 |
| phase-domain run, drift before the step (ps per cycle) | 0.77 | 0.49 | 0.14 |
| transistor run at the step and at its tenth judged cycle (ps) | −110.3, −57.7 | −112.8, −66.7 | −117.1, −63.2 |
| phase-domain run at the step and at its tenth judged cycle (ps) | −111.4, −56.0 | −112.6, −63.7 | −117.5, −62.1 |
| loop model at the step and at its tenth judged cycle (ps) | −110.9, −52.2 | −114.5, −58.9 | −118.0, −55.7 |
| largest gap between the two runs after the step (ps), limit 20 | 4.5 | 3.4 | 2.6 |
| SAR code differences after the step | none | none | none |
| power in the transistor run (mW) | 13.576 | 12.936 | 15.033 |

The loop bench stands in for a whole transistor loop settling from its phase error, which would take over 30 minutes a corner, with the specification's two kinds of run. It first measures its own corner: the pump's Ip·R per trim step, the SAR code against phase error of the PFD, TVC and SAR alone (thirteen probes 30 ps apart from −180 to +180 ps), and the ring alone, which gives the band for 3.5 GHz (after one band step, the step between the two bands' ends sets how many bands the search passes over), a DAC code, the ring's gains, and the steps that the ring's start-up puts on its bias line and on its DAC filter node. Those nodes then recover over some 15 and 40 ns, and the ring's frequency follows them, so every whole-loop deck starts both lower by their steps and the ring runs at its settled frequency from its first cycles. The whole-loop decks leave out the measurement counter's twelve ripple bits, which do not act while meas_en is low (the counter's enable cell holds their clock gclk low), and keep the enable cell, which loads the prescaler output as in the circuit; every transistor run fails if gclk rises. A run of the whole transistor loop with ref held low up to its first fb edge then gives the loop's own frequency, vfine and fb rise time at that code, and one late ref edge gives the delay of the bench's ref driver. A short run of the PFD and pump alone, at the error where the SAR code crosses 7.5, gives the mean offset of vfine from vfine_ref in lock, and the DAC preset holds the target with that offset. The settling run has the PFD, pump, TVC, SAR, DAC, bias and logic as in the product, with the ring, both c2c and the divider behavioural in the phase domain and fitted to that run. It runs 36 reference cycles from a +100 ps phase error at the DAC preset, with a 40 ps time step. Then the phase-domain loop and the whole loop on transistors each run twelve cycles from the settled accumulator (code and fraction) and error, with ref moved so that the phase error steps by −100 ps after the fifth. The first two of them are warm-up cycles, which carry the hand-over from the settling run (the pump's offset on vfine builds up, the TVC holds its reset through the first, and the delta-sigma starts from a cleared residue), and they are not judged. The ring's DAC filter starts from an initial condition that decays to the settled fraction at the first ref edge, where the delta-sigma starts. The transistor run's first ref edge is placed from the alignment run, with the transistor ring's phase counted from the start of the run. Where its first fb edge lands over 2 ps from that prediction, as it would if the divide-by-2 settled in the other phase, the run starts again from the measured edge. Its ring frequency up to that edge gives the frequency gap to the fit at the held code, and the fit and all three runs are repeated once where the gap exceeds a quarter LSB.

locked is 1 only when all of these hold:

- the settling run stays within ±25 ps and 2 DAC LSB over its last 20 cycles, and its DAC code first moves toward the starting error;
- in every run, the DAC code equals the code that the preset and the accumulated 2·code − 15 times the gain give through the logic's first-order delta-sigma, and every SAR code of a cycle beyond 50 ps of error lies within ±1 of the code that an odd cubic through the corner's own TDC probes predicts (the first cycle after a stopped ref against a zero input, because the TVC holds its reset through it);
- after its two warm-up cycles, the transistor run stays within ±25 ps over the three cycles before the step and drifts by under 0.5 ps a cycle there, then follows the phase-domain run within 20 ps and ±1 code, and its error keeps the step's sign and ends smaller than at the step.

cycles_correct is 1 when every fb period of the transistor run holds 28 ring cycles, its SAR codes follow the transfer, and its step response decays. power_mw is the mean supply power over its last nine cycles.

In the sign-off run the loop locks at every corner. The settling runs end at −10.7, −17.7 and −9.3 ps at tt, ss and ff, where the SAR reads 7 every cycle and the integral path walks the error back toward the 7/8 threshold. After their two warm-up cycles the transistor runs drift 0.39, 0.01 and 0.42 ps a cycle before the step, follow the phase-domain runs within 3.1, 4.4 and 2.9 ps, read the same SAR code in every judged cycle at tt and ff and within one code at ss, and every fb period holds 28 ring cycles. The loop model, given each run's own gains and start, stays within 6.4, 10.5 and 7.9% of the step of the transistor run (doc/plots/lock_transient.png, tt, from the run of e042cd3). At ss the design rule asks for a trim above the pump's top code on the bench's fit of band 13 at DAC 790, so that run holds the top code 31, a proportional gain under the rule, while the logic in the model bench at ss finds its own band and trim. Three causes had kept ss and ff from lock, each in the design notes with its fix: the divider's c2c settled its bias over some 20 ns at ss, so the first fb edge led the later ones by 11 ps; the ring's start-up kicks its bias line and its DAC filter node, which recover over 15 to 45 ns and slowed the transistor ring through the judged cycles at ff; and four TDC probes pinned the code check's curve only to about half a code at ff.

## Crossings

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges allow: the slow process at −40 °C with the high supplies (1.26 V, 2.625 V), the fast process at 105 °C with the low supplies (1.14 V, 2.375 V), and each process corner with the other extreme of the passives and HBT (ss MOS with bcs, ff MOS with wcs, at the corner's own supplies and temperature). The first two are `signoff sim signoff/haavi.toml BENCH --corner ss --at temp=-40 --at vdd=1.26 --at vcml=2.625` and its fast counterpart, and the passive crossings are corners of signoff/crossings.toml, a configuration for hand runs only. Every figure comes from the schematic, in `signoff sim` runs of the commit named.

| Bench (rows) | ss, −40 °C, high supplies | ff, 105 °C, low supplies | ss MOS, bcs passives | ff MOS, wcs passives | Commit |
| --- | --- | --- | --- | --- | --- |
| bias_startup (bias_start) | 1 | 1 | 1 | 1 | 75c3cb5 |
| bias_startup (lv_stress, V) | 1.342 (trapezoidal ringing on a 1 ns step) | 1.177 | not run | not run | 7bad439, 2d44581 |
| bias_startup with Gear integration (lv_stress, V) | 1.269 | 1.146 | not run | not run | 31b6ffd |
| cp_modes (pump_dc_mismatch, %) | 2.00 | 3.31 | 2.04 | 3.45 | 75c3cb5 |
| tdc (static_phase_error, ps, 20 samples) | no operating point | 13.3 | 20.0 | 20.0 | 75c3cb5 |
| tdc_codes (tdc_code_follows; span of codes from −150 to +150 ps) | 1 from a supply ramp; 9 | 1; 15 | 1; 11 to 15 | 1; 9 to 13 | 2dca268 |
| tdc (tvc_transfer, %, against I/C from ±5 ps) | no operating point | 48.8, pending | not run | not run | 048a848 |
| tdc with a held-source TVC, not kept (tvc_transfer, %) | not run | 17.09 | 5.83 | 25.58 | 8db11ef, ce24848 |
| tdc (tvc_transfer, %, earlier judgement from 50 ps) | no operating point | 10.63 | 23.18 | 13.35 | 75c3cb5 |
| tdc (tvc_reset_end, tvc_reset_length, ns) | no operating point | 4.13, 1.15 | not run | not run | 048a848 |
| chain (divider_headroom, miscounts) | no operating point | 0 (ring 6.05 GHz) | 12 (ring 5.99 GHz) | 0 (ring 4.61 GHz) | 75c3cb5 |
| chain with the prescaler's output taper | not run | not run | 0, measurement counter 19 of 38 edges | not run | cb75299 |
| chain with the wider gated-clock pull-down (divider_headroom; meas_count, meas_count_errors) | not run | not run | 0; 37, 0 | not run | f82f867 |
| ring (range_low, range_high, GHz; band_overlap, %) | no operating point | 1.145, 5.508; 12.2 | no operating point (clock c2c's HBT) | band 9 at DAC 1023 counted in a start-up mode | 75c3cb5 |
| ring, held starts checked, settled cycles counted, a stopped transient run again at a finer step | not run | not run | 1.025, 5.405; 12.84 | 1.019, 4.200; 9.19 | 8694c37, c0a16c5 |
| clock (clock_duty, %; clock_rail_gap, %) | 51.45; −0.09 | 52.31; −1.98 | not run | not run | 7bad439 |
| dac, no mismatch (LSB, nA; DNL, LSB) | no DC operating point at 664 points | 141.13; 0.003 | not run | not run | 3d8b107 |

Three things fail at the crossings and stand in signoff/pending. At the slow-and-cold crossing every deck that holds the bias cell with the ring, or with the TVC and SAR, finds no operating point, while the same decks converge with ideal bias sources (crossing-slow-cold, which also leaves the model bench's drift case at ss unmeasured). The tdc bench's code deck, which the own row tdc_code_follows runs at every corner with −40 and 105 °C and 1.14 and 1.26 V, therefore starts from a supply ramp at −40 °C with tt and ss MOS, and there the TVC samples and the SAR converts in every cycle. The passive crossings' columns of that row give all four combinations of temperature and supply at the corner's passives. The TVC misses its transfer at both passive crossings (crossing-passive). The ring bench now meets its rows there. With ff MOS and wcs passives it had counted noise growing from the balanced point after a held start fell back to ngspice's transient op, and it now restarts such a run and counts only settled cycles. With ss MOS and bcs passives its transient in band 0 at DAC 0 stopped on an HBT of the clock c2c, a solver failure that a finer step passes, and such a run is now repeated once at 0.7 of its step. The measurement counter, which missed edges with ss MOS and bcs passives, now counts them through a wider gated-clock pull-down. lv_stress reads 1.342 V at the slow-and-cold crossing, on the clock-tree buffer of the bench, from trapezoidal ringing on the power-up deck's 1 ns step, and 1.267 V with that edge resolved (lv-stress-crossing). The prescaler's output, which reached only 0.58 to 0.90 V with ss MOS and bcs passives, now drives the counter through a three-inverter taper. The design notes give each case's cause.

## Run time

A sign-off run at every corner must fit within 60 minutes on 8 cores. signoff starts the runs in the order of the locked rows, which list the loop's rows first, so the three loop runs start at once. Each bench script runs one ngspice at a time and records each run's CPU time in cpu.csv beside its decks. CPU time in seconds of each bench run of the clean-clone sign-off run of 086ab39 (the cpu_s that each run prints and `make check` sums), with nothing else on the machine:

| Bench | tt | ss | ff |
| --- | --- | --- | --- |
| loop | 955 | 1,036 | 1,204 |
| model | 541 | 615 | 568 |
| ring | 438 | 470 | 497 |
| chain | 313 | 289 | 355 |
| tdc | 210 | 220 | 201 |
| spur | 154 | 140 | 148 |
| logic (no corner) | 137 | | |
| cp_modes | 137 | 122 | 130 |
| clock | 28 | 25 | 26 |
| bias_startup | 16 | 18 | 16 |
| tdc_codes, −40 °C at 1.14 / 1.26 V | 75 / 75 | 75 / 79 | 30 / 21 |
| tdc_codes, 105 °C at 1.14 / 1.26 V | 16 / 17 | 19 / 24 | 20 / 22 |
| tdc, 20 mismatch samples | 28 to 34 each | | |
| dac, 20 mismatch samples | 90 to 657 each | | |

The runs add up to 13,997 CPU s, as `make check` printed them, and the whole .ci/run took 44 minutes 14 seconds of wall time, of which the two planted faults took 614 s (clean-clone run of 086ab39). A clean-clone run of e18339a, with the locked limits compared, gave the same values in 13,747 CPU s and 41 minutes 56 seconds (loop 998, 1,061 and 1,274 s, model 464, 552 and 499 s at tt, ss and ff). Every bench took 5 to 25% more CPU time than in the run of d407c93, the benches that the TVC does not enter too. The code decks that find no operating point run from a supply ramp of 1 µs and cost about 75 s against 20 s. The tdc bench's sweep now has a time point every 5 ps around each edge, which its judgement from ±5 ps needs, and costs about 100 CPU s more a corner than before. The dac bench's twenty samples took 3,917 CPU s, from 90 to 657 s a sample, a spread whose cause was not looked into, and its slowest sample is now over half of the bench's 19-minute limit. In the sign-off run of 7f7e3b5, at ff the loop bench's twelve whole-loop cycles took 551 s, the settling run 195 s, the phase-domain step run 72 s, the alignment run 80 s, the ring runs 78 s, the TDC transfer 25 s and the pump offset run 18 s, under the 25 CPU minutes planned at every corner. Its limit of 55 minutes is over twice its CPU time at every corner. The model bench took 615 s at ss, over the 10 CPU minutes planned for it and just over half of its 20-minute limit. Run side by side on an idle machine, the model bench at ss took 489 s at 0434f16 and 493 s at 821d6a3 (`signoff sim`, before and after the arb keeper), so the TVC change costs it under 1% and that run's machine was slower.

The whole loop has 1,097 MOS and 38 HBTs in the IP's cells, of which the loop decks leave out the 168 MOS of the measurement counter's idle ripple bits, and about 90 MOS in the bench's reference driver and logic buffers. A whole-loop deck at tt costs about 7 CPU s per simulated ns (769 s for the 106 ns of the sign-off run's transistor run), so settling from the 100 ps step on transistors alone would take about an hour at tt, and the loop bench makes the runs described under Results instead.

| Cell | MOS | HBT |
| --- | --- | --- |
| pfd | 96 | |
| cp | 104 | |
| tvc | 54 | |
| sar | 167 | |
| dac | 71 | |
| ring | 171 | 12 |
| div2 | 5 | 14 |
| c2c, each of two | 24 | 6 |
| prescaler | 32 | |
| counter | 299 | |
| bias | 50 | |

Block figures, each from the run named beside it:

| Figure | Value | Run |
| --- | --- | --- |
| ring fine-control gain, top band, DAC mid | 1.88 GHz/V tt, 1.46 ss, 2.15 ff | ring bench, sign-off run |
| ring frequency monotonic in band and DAC code | yes at tt, ss and ff | ring bench, sign-off run |
| ring supply pushing | 484 MHz/V tt, 353 ss, 839 ff | ring bench, sign-off run |
| ring and DAC power, top band, DAC at maximum | 6.35 mW tt, 5.56 ss, 7.38 ff | ring bench, sign-off run |
| TDC gain, fitted / I/C | 1.03 / 1.01 mV/ps tt, 0.89 / 0.82 ss, 1.19 / 1.21 ff | tdc bench, sign-off run |
| TVC sample after ref | 1.02 ns tt, 1.36 ss, 0.77 ff | tdc bench, sign-off run |
| SAR done after ref | 3.26 ns tt, 4.49 ss, 2.48 ff | tdc bench, sign-off run |
| TVC reset end after ref, reset length | 5.04, 1.53 ns tt, 6.86, 2.02 ss, 3.82, 1.15 ff | tdc bench, sign-off run |
| largest TVC node, headroom to vdd | 0.23 / 0.97 V tt, 0.20 / 0.94 V ss, 0.27 / 0.99 V ff | tdc bench, sign-off run |
| TVC residue after reset | under 0.0002 LSB at every corner | tdc bench, sign-off run |
| DAC LSB | 96.9 nA, 0.80 MHz at 3.5 GHz (band 10) | ring bench, loop bench sweep |
| pump Ip·R at trim 1 / 16 / 31 | 9.8 / 155.9 / 299.3 mV tt | cp_modes bench, sign-off run |
| pump up/down DC mismatch, 0.3 to 0.8 V (own row pump_dc_mismatch, at most 10%) | 2.4% tt, 1.9% ss, 3.2% ff | cp_modes bench, sign-off run |
| bias output current | 20.1 to 20.5 µA tt, 19.2 to 19.5 ss, 21.4 to 21.9 ff | bias_startup bench |
| bias start-up (own row bias_start) | every output starts at tt, ss and ff | bias_startup bench, sign-off run |
| bias settling to 1%, vdd first / vcml first | 16 / 347 ns tt, 47 / 487 ns ss, 10 / 230 ns ff | bias_startup bench |
| div2 power | 2.35 mW | divider block deck (hand run) |
| c2c power, both instances | 4.17 mW before the c2c's stages were resized for the clock-tree load | divider block deck (hand run) |
| prescaler and counters power | 0.25 mW | divider block deck (hand run) |
| SAR devices | 167 MOS: preamplifier, comparator and CDAC drivers, precharged bit rails, clock gate, rppd timeout and code hold | schematic |
| counter devices | 299 MOS: program and swallow counters 87, fb output buffer 4, measurement enable and clock gate 38, twelve counter stages 168, reset inverter 2 | schematic |
| measurement count held after the window at ss, 105 °C | 1.2 µs, every bit at its rail | counter hand deck |
| meas_en sampling instant from the clk edge, falling and rising | −11 and +8 ps tt, −19 and +7 ss, −8 and +6 ff | counter hand deck |

## Calibration and the loop model

The logic (rtl/haavi_logic.sv) runs from ref. After reset it waits 125 reference cycles for the bias, searches the band with the measurement counter, the pump parked and the DAC at mid-scale, and counts a pair of DAC codes 128 codes either side of the code it predicts, which gives the DAC preset and the accumulator gain. It then trims the pump from three counts at the preset (parked, and forced up at trim 12 and 24), which read the slope of the ring's fine control at vfine_ref, and acquires. lock is asserted after 64 cycles in a row with the SAR code within 6 to 9. In lock the logic moves one band toward a rail when the DAC code comes within 64 codes of it, and shifts the accumulator by the band step measured in the search. The design rule puts the unity-gain crossover of the proportional path at 2.7 MHz (Ip·R·K_fine = 2π·fc·N) and the integral zero at fc/6.5, which gives a closed-loop bandwidth of 3.3 to 3.6 MHz after trim. The register map, the manual mode of the loop decks and the fb-clocked watchdog are described in the RTL.

The loop model (model/, described in model/README.md) is built on one parameter file a corner. The model bench (benches/model_bench.py) measures that file at its corner on the schematic (the ring's curves, its impulse sensitivity and device noise, the pump's Ip·R, noise and offset, the TDC's transfer, the DAC and its filter, the bias start-up and the ring's pushing), then runs the RTL in Icarus through cocotb around the model's plant for a cold start at every M from 7 to 14, with the target nominal and at a band edge. Bandwidth and margin are taken from the linear loop with the trim and gain that the logic chose. Random jitter and phase noise are estimates from simulated sensitivities and device noise (.noise and ISF), not a periodic noise analysis (doc/plots/phase_noise.png, tt). At ff the ring gives 8.32 ps of the 8.99 ps, and the row stays open with its attempts in doc/design_notes.rst. The logic bench (benches/logic.py) runs the same RTL around the plant on the committed tt, ss and ff parameter files in tests/cases, and the spur bench (benches/spur.py) runs the PFD, pump, TVC and SAR in lock on transistors. At tt the pump's static offset nearly cancels at trim 21 (an equivalent error of −0.02 ps), so the tt spur of −77.6 dBc is far below ss and ff. The ring's tuning curves measured by the model bench are in doc/plots/tuning_curves.png.

## Tools

The build needs the IHP SG13G2 PDK under `PDK_ROOT` (the `ihp-sg13g2` folder), ngspice 45, xschem, Icarus Verilog, GNU make and Python 3 with NumPy, SciPy, matplotlib, pytest and cocotb 2.1. Sign-off needs `signoff`, the project's sign-off command, which judges the benches' figures against the locked limits in signoff/haavi.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and the release is not signed off.

## Use

```
python3 -m pip install numpy scipy matplotlib pytest cocotb==2.1.0
make
```

`make` writes every leaf cell's netlist from its xschem schematic into build/cells, compiles the logic for ngspice's d_cosim with Icarus, and runs the demo bench at the typical corner (`signoff sim signoff/haavi.toml demo --corner tt`, 69 CPU s in a run on a fresh clone of 3575d3e, where the whole `make` took 84 s). It prints the ring's frequency at band 0 with DAC code 0 and at band 15 with code 1023, its frequency and the ring and DAC power at band 10 with the loop's DAC code 153, the TDC's codes at 0, ±50, ±100 and ±200 ps with its gain, and the pump's Ip·R at trim 16. It then runs the logic's cold start around the loop model on the committed tt parameters (`make model`, about 20 s) and prints the lock time, trim codes and bandwidth at M = 7 and 14. `make check` runs the unit tests and then `signoff run signoff/haavi.toml` on every corner, and prints signoff/pending. CI runs .ci/run, which installs what it uses and calls `make check`.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| cells | xschem leaf cells, one block a file, each drawn by hand with wires and the reason for each size beside the device. The counter, the SAR and the TVC have child cells named counter_*, sar_* and tvc_* |
| netlist | SPICE above the leaves (top level, divider chain, behavioural blocks, and the phase-domain oscillator and divider of the loop's settling run) |
| benches | ngspice benches and the scripts that write and measure them |
| rtl, tb | SystemVerilog logic and its d_cosim wrapper |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | design review, design notes and plots |
| tools | the plot scripts (tuning curves, lock transient, phase noise) |
| tests | unit tests of the measurement code |
