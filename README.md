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

All figures come from the schematic netlists (estimated wire loads, no extracted layout) in ngspice. Where the run column says sign-off run, the figure comes from `signoff run signoff/haavi.toml` through .ci/run on a clean clone of this tree; the other runs are named. Corners: tt (1.2 V, 2.5 V, 27 °C), ss (1.14 V, 2.375 V, 105 °C, wcs passives and HBT) and ff (1.26 V, 2.625 V, −40 °C, bcs). Rows not listed here, and every row marked pending, stand in signoff/pending with their reasons.

| Row | Limit | tt | ss | ff | Run | State |
| --- | --- | --- | --- | --- | --- | --- |
| range_low (GHz) | ≤ 1.75 | 1.020 | 0.769 | 1.411 | ring bench, sign-off run | met |
| range_high (GHz) | ≥ 3.5 | 4.896 | 3.878 | 5.933 | ring bench, sign-off run | met |
| band_overlap (%) | ≥ 3 | 10.8 | 10.0 | 10.1 | ring bench, sign-off run | met |
| divider_headroom (miscounts) | 0 | 0 | 0 | 0 | chain bench, sign-off run, ring at band 15, DAC 1023, vfine at vdd, M = 7 and 14 | met |
| tvc_transfer (%) | ≤ 10 | 6.65 | 7.55 | 6.25 | tdc bench, sign-off run, against the converter's own I and C | met |
| static_phase_error (ps) | ≤ 25, 20 samples | worst 23.33 (sample 4), the twenty from 3.33 to 23.33, each the far end of its bisection bracket | | | tdc bench, sign-off run, 20 mismatch samples | met |
| lock_typical | locked | 0 | | | loop bench, sign-off run | pending: drift before the step |
| power (mW) | ≤ 40 | 12.889 | | | same loop run, the ten transistor cycles | met |
| lock_corners | locked | 0 | 0 | 1 | same loop bench at each corner | pending at tt and ss |
| lock_cycles | 1 | 1 | 1 | 1 | same loop bench, the ten transistor cycles | met |
| model_agreement (%) | ≤ 20 | | | | the loop model is not built | pending |

Loop bench figures from the same sign-off run (schematic):

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| band, DAC preset, settled DAC code | 10, 151, 153 | 13, 786, 785 | 6, 194, 196 |
| SAR codes per 100 ps (corner's TDC transfer) | 3.83 | 3.69 | 5.33 |
| fb rise, 20 to 80% (ps) | 28.0 | 37.8 | 20.9 |
| frequency gap to the fit at the settled code (MHz) | 0.047 | −0.019 | 0.086 |
| settling run, first and last error (ps) | 100.1, 5.8 | 100.7, −31.1 | 99.5, 15.8 |
| settling run locked (last 20 cycles within ±25 ps) | 1 | 0 | 1 |
| transistor run, drift before the step (ps per cycle), limit 0.5 | −1.66 | 5.55 | −0.35 |
| phase-domain run, drift before the step (ps per cycle) | −2.41 | −0.10 | −0.94 |
| transistor run at the step and at cycle 10 (ps) | −99.3, −57.7 | −119.5, −79.4 | −83.4, −27.7 |
| phase-domain run at the step and at cycle 10 (ps) | −99.1, −59.3 | −127.3, −81.7 | −86.7, −37.6 |
| largest gap between the two runs after the step (ps), limit 20 | 2.0 | 7.8 | 9.9 |
| SAR code differences after the step | one cycle by 1 | one cycle by 1 | one cycle by 1 |
| power in the transistor run (mW) | 12.889 | 12.456 | 14.037 |

The loop bench stands in for a whole transistor loop settling from its phase error, which would take over 30 minutes a corner, with the specification's two kinds of run. It first measures its own corner: the pump's Ip·R per trim step, the SAR code against phase error of the PFD, TVC and SAR alone (±60, ±120 and ±180 ps), and the ring alone, which gives the band for 3.5 GHz, a DAC code and the ring's gains. A run of the whole transistor loop with ref held low up to its first fb edge then gives the loop's own frequency, vfine and fb rise time at that code, and one late ref edge gives the delay of the bench's ref driver. A short run of the PFD and pump alone, at the error where the SAR code crosses 7.5, gives the mean offset of vfine from vfine_ref in lock, and the DAC preset holds the target with that offset. The settling run has the PFD, pump, TVC, SAR, DAC, bias and logic as in the product, with the ring, both c2c and the divider behavioural in the phase domain and fitted to that run. It runs 50 reference cycles from a +100 ps phase error at the DAC preset. Then the phase-domain loop and the whole loop on transistors each run eleven cycles from the settled accumulator (code and fraction) and error, with ref moved so that the phase error steps by −100 ps after the fourth. The first of them is a warm-up cycle, in which the pump's offset on vfine builds up and the TVC holds its reset, and it is not judged. The ring's DAC filter starts from an initial condition that decays to the settled fraction at the first ref edge, where the delta-sigma starts. The transistor run's first ref edge is placed from the alignment run, with the transistor ring's phase counted from the start of the run. Where its first fb edge lands over 2 ps from that prediction, as it would if the divide-by-2 settled in the other phase, the run starts again from the measured edge. Its ring frequency up to that edge gives the frequency gap to the fit at the held code, and the fit and all three runs are repeated once where the gap exceeds a quarter LSB.

locked is 1 only when all of these hold:

- the settling run stays within ±25 ps and 2 DAC LSB over its last 20 cycles, and its DAC code first moves toward the starting error;
- in every run, the DAC code equals the code that the preset and the accumulated 2·code − 15 times the gain give through the logic's first-order delta-sigma, and every SAR code of a cycle beyond 50 ps of error lies within ±1 of the code that an odd cubic through the corner's own TDC probes predicts (the first cycle after a stopped ref against a zero input, because the TVC holds its reset through it);
- after its warm-up cycle, the transistor run stays within ±25 ps over the three cycles before the step and drifts by under 0.5 ps a cycle there, then follows the phase-domain run within 20 ps and ±1 code, and its error keeps the step's sign and ends smaller than at the step.

cycles_correct is 1 when every fb period of the transistor run holds 28 ring cycles, its SAR codes follow the transfer, and its step response decays. power_mw is the mean supply power over its last nine cycles.

In the sign-off run the transistor run followed the phase-domain run within 2.0 ps at tt, 7.8 ps at ss and 9.9 ps at ff, with the same SAR code in every cycle but one at each corner, and every fb period held 28 ring cycles (the responses are plotted for tt in doc/plots/lock_transient.png). The loop locks at ff. At tt the settling run locks, but the transistor run drifts by −1.66 ps a cycle before the step, as the phase-domain run from the same start does (−2.41): a fresh start has no charge left on the ripple filter from earlier pulses, and without the delta-sigma of the accumulator's fraction one DAC LSB moves the phase by 1.8 ps a cycle. At ss the settling run overshoots to −40 ps and is still at −31 ps after 50 cycles, because near lock the SAR codes move the accumulator by about one DAC LSB in 47 cycles, and the transistor run jumps 9.5 ps in its first cycle. The design notes record the three attempts, and both rows stand in signoff/pending.

## Run time

A sign-off run at every corner must fit within 60 minutes on 8 cores. signoff starts the runs in the order of the locked rows, which list the loop's rows first, so the three loop runs start at once. Each bench script runs one ngspice at a time and records each run's CPU time in cpu.csv beside its decks. CPU time in seconds of each bench run of the clean-clone sign-off run, as `make check` prints it, with nothing else on the machine:

| Bench | tt | ss | ff |
| --- | --- | --- | --- |
| loop | 2,330 | 2,352 | 2,917 |
| ring | 919 | 1,004 | 1,159 |
| chain | 661 | 650 | 811 |
| cp_modes | 211 | 214 | 222 |
| tdc | 127 | 131 | 136 |
| tdc, 20 mismatch samples | 64 to 77 each | | |
| bias_startup | 30 | 31 | 27 |

The printed runs add up to 15,384 CPU s. The whole .ci/run took 49 minutes 26 seconds of wall time (wall_s = 2966), and the loop's run at ff ended last. Every bench took more CPU time than in the previous sign-off run on the same cells (the ring bench 919 s at tt against 569 s), because all eight cores were busy for most of the run. The loop bench is over its planned 25 CPU minutes at every corner (listed as loop-run-time): at ff its ten transistor cycles took 1,259 s, the settling run 782 s, the two alignment runs 411 s, the phase-domain step run 146 s, the eleven ring runs 270 s and the TDC transfer 39 s. Its limit is 55 minutes, which holds on a machine that runs only this sign-off run, but a machine that runs every bench 1.6 times slower would pass it at no corner.

The whole loop has 1,088 MOS and 38 HBTs in the IP's cells and about 90 MOS in the bench's reference driver and logic buffers. A one-cycle loop deck at tt costs about 10 CPU s per simulated ns, so settling from the 100 ps step on transistors alone would take about an hour at tt, and the loop bench makes the runs described under Results instead.

| Cell | MOS | HBT |
| --- | --- | --- |
| pfd | 96 | |
| cp | 104 | |
| tvc | 51 | |
| sar | 167 | |
| dac | 71 | |
| ring | 171 | 12 |
| div2 | 5 | 14 |
| c2c, each of two | 24 | 6 |
| prescaler | 26 | |
| counter | 299 | |
| bias | 50 | |

Block figures, each from the run named beside it:

| Figure | Value | Run |
| --- | --- | --- |
| ring fine-control gain, top band, DAC mid | 1.88 GHz/V tt, 1.46 ss, 2.14 ff | ring bench, sign-off run |
| ring frequency monotonic in band and DAC code | yes at tt, ss and ff | ring bench, sign-off run |
| ring supply pushing | 484 MHz/V tt, 352 ss, 837 ff | ring bench, sign-off run |
| ring and DAC power, top band, DAC at maximum | 6.36 mW tt, 5.56 ss, 7.42 ff | ring bench, sign-off run |
| TDC gain | 1.06 mV/ps tt, 0.88 ss, 1.26 ff | tdc bench, sign-off run |
| TVC sample after ref | 1.14 ns tt, 1.53 ss, 0.85 ff | tdc bench, sign-off run |
| SAR done after ref | 3.37 ns tt, 4.67 ss, 2.54 ff | tdc bench, sign-off run |
| TVC reset end after ref | 5.16 ns tt, 7.04 ss, 3.88 ff | tdc bench, sign-off run |
| largest TVC node, headroom to vdd | 0.21 / 0.99 V tt, 0.18 / 0.96 V ss, 0.25 / 1.01 V ff | tdc bench, sign-off run |
| TVC residue after reset | under 0.0001 LSB at every corner | tdc bench, sign-off run |
| DAC LSB | 96.9 nA, 0.80 MHz at 3.5 GHz (band 10) | ring bench, loop bench sweep |
| pump Ip·R at trim 1 / 16 / 31 | 19.5 / 306 / 546 mV | cp_modes bench |
| pump up/down DC mismatch, 0.3 to 0.8 V (own row pump_dc_mismatch, at most 10%) | 1.8% tt, 1.7% ss, 2.5% ff | cp_modes bench, sign-off run |
| bias output current | 20.1 to 20.5 µA tt, 19.2 to 19.5 ss, 21.4 to 21.9 ff | bias_startup bench |
| bias start-up (own row bias_start) | every output starts at tt, ss and ff | bias_startup bench, sign-off run |
| bias settling to 1%, vdd first / vcml first | 16 / 347 ns tt, 47 / 487 ns ss, 10 / 230 ns ff | bias_startup bench |
| div2 power | 2.35 mW | divider block deck (hand run) |
| c2c power, both instances | 4.17 mW | divider block deck (hand run) |
| prescaler and counters power | 0.25 mW | divider block deck (hand run) |
| SAR devices | 167 MOS: preamplifier, comparator and CDAC drivers, precharged bit rails, clock gate, rppd timeout and code hold | schematic |
| counter devices | 299 MOS: program and swallow counters 87, fb output buffer 4, measurement enable and clock gate 38, twelve counter stages 168, reset inverter 2 | schematic |
| measurement count held after the window at ss, 105 °C | 1.2 µs, every bit at its rail | counter hand deck |
| meas_en sampling instant from the clk edge, falling and rising | −11 and +8 ps tt, −19 and +7 ss, −8 and +6 ff | counter hand deck |

## Tools

The build needs the IHP SG13G2 PDK under `PDK_ROOT` (the `ihp-sg13g2` folder), ngspice 45, xschem, Icarus Verilog, GNU make and Python 3 with NumPy, SciPy, matplotlib and pytest. Sign-off needs `signoff`, the project's sign-off command, which judges the benches' figures against the locked limits in signoff/haavi.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and the release is not signed off.

## Use

```
python3 -m pip install numpy scipy matplotlib pytest
make
```

`make` writes every leaf cell's netlist from its xschem schematic into build/cells, compiles the logic for ngspice's d_cosim with Icarus, and runs the demo bench at the typical corner (`signoff sim signoff/haavi.toml demo --corner tt`, about two CPU minutes). It prints the ring's frequency at band 0 with DAC code 0 and at band 15 with code 1023, its frequency and the ring and DAC power at band 10 with the loop's DAC code 153, the TDC's codes at 0, ±50, ±100 and ±200 ps with its gain, and the pump's Ip·R at trim 16. `make check` runs the unit tests and then `signoff run signoff/haavi.toml` on every corner, and prints signoff/pending. CI runs .ci/run, which installs what it uses and calls `make check`.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| cells | xschem leaf cells, one block a file. The counter, the SAR and the TVC are drawn by hand, with child cells named counter_*, sar_* and tvc_*. The others are written by the scripts in tools/schematics from their device lists (`make schematics` rewrites them into build/schematics and fails on any difference) |
| netlist | SPICE above the leaves (top level, divider chain, behavioural blocks, and the phase-domain oscillator and divider of the loop's settling run) |
| benches | ngspice benches and the scripts that write and measure them |
| rtl, tb | SystemVerilog logic and its d_cosim wrapper |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | design review, design notes and plots |
| tools | schematic writers and the lock plot script |
| tests | unit tests of the measurement code |
