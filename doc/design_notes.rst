Design notes
============

Each note records a design failure met while building the blocks, with its cause and the fix that was kept. Figures name the bench and corner of the run that showed them and come from the schematic unless a note says otherwise.

Charge pump
-----------

Down current drifted with vfine
   The down sinks are LV NMOS in weak inversion, which lose about 5% of current per 100 mV of Vds even at 2 µm length, so the down current rose 15% from 0.3 to 0.8 V on vfine. A cascode biased 0.2 V above the mirror gate (10 kΩ in the diode path) brings the drift under 1% (cp_modes, tt).

Trim changes pulled vfine_ref down
   Trim was first switched at the segment gates, which shared charge with the bias lines and pulled vfine_ref to 0.17 V for over 100 ns. The trim switches now sit in the drains, and a segment that is not selected dumps its current into vfine_ref instead of stopping, so the bias lines never see a step.

Switch drivers left charge at equal pulses
   An o21ai_1 driving the 16 µm switches gave 250 ps edges and −9 fC a cycle for equal UP and DN pulses. An inv_4 after each gate brings it to about 1 fC. A make-before-break latch of NOR and NAND gates was tried and was worse (−10.5 fC at ss) because of the slow NOR rising edge, so it was not kept.

Series resistor reduced to 3.0 kΩ
   With 3.5 kΩ the forced-up pump at trim 16 reached 0.93 V at ss and lost 4% of its current. The resistor is 3.0 kΩ with a 2.65 pF shunt (ripple pole 20 MHz), so Ip·R is about 0.30 V at trim 16 and the planned 0.35 V needs trim 18 at tt. Forced up at trim 31 still clips near 1.05 V at every corner, so a forced-up count is valid up to trim 18 at tt and 17 at ss. The trim search must stay within that range.

Bias
----

Core current followed temperature
   With rppd alone the constant-gm core current is PTAT over R and ranged 13 to 32 µA at the crossings. Half of the core resistor is rsil, whose positive temperature coefficient flattens it to 19.2 to 21.4 µA over the three corners and 15 to 28.5 µA at the crossings (bias_startup, hand runs).

Slow reference settling and a weak buffer
   A 4 pF filter on a 29 kΩ ladder tap made the references settle in 570 ns, so the filter is 1 pF. The vfine_ref buffer's 40 µA source collapsed when the pump drew current, and it now sources 188 µA.

Operating point lost between sweeps
   At the slow-and-cold crossing a DC sweep that followed another lost the bias operating point. Each sweep now runs on its own from nodeset guesses.

Slow-and-cold operating point
   At ss with −40 °C, vdd 1.26 V and vcml 2.625 V the operating point of every deck that holds the bias cell with the ring, or with the TVC and SAR, fails (ring, chain, dac and tdc benches, `signoff sim` runs at 75c3cb5 and 3d8b107). With ideal bias sources in place of the cell the same decks converge. The figures below come from hand runs of the schematic at commit 2d44581: the cell alone with its ring, DAC, divide-by-2 and c2c outputs held at 0.8 V and the others open, and the ring bench's deck taken to its operating point without nodesets.

   The cell has one operating point there, and it is regular. With every output held, vdd swept up and back down gives the same solution within 3 mV, and Newton converges at once when every node is seeded with that solution. The node that ngspice reports as singular changes with the netlist (net21 between XRNZ and XCNC, net17, vrefp, an internal node of XRS), and net21 does have a DC path through XRNZ. The fault lies in the path that gmin stepping follows. ngspice's trace of dynamic gmin stepping stops at 6.43·10⁻⁷ S, both in the cell alone and in the ring deck (band 15, DAC 1023). With a fixed shunt on every node (option gshunt) the cell jumps between two neighbouring shunt values:

   ==============  ========  =========  =========  =========  =============
   Shunt (S)       vbn (V)   start (V)  vrefp (V)  vrefn (V)  vfine_ref (V)
   ==============  ========  =========  =========  =========  =============
   6.6·10⁻⁷        0.298     0.681      1.253      1.249      1.258
   6.4·10⁻⁷        0.369     0.365      0.777      0.350      0.442
   none            0.400     0.253      0.839      0.420      0.525
   ==============  ========  =========  =========  =========  =============

   Above that shunt the constant-gm core stays in a low-current state that the shunts hold against the start-up, and the three reference buffers sit at the rail because the shunts starve their tails. Below it the core and all three buffers must reach the working state in one step, and no step of gmin stepping lands there. In the ring deck source stepping fails even with ideal bias sources, so gmin stepping is that deck's only path.

   Over 48 conditions of the cell alone (tt, ss and ff, −40, 0, 27 and 105 °C, vdd 1.14 and 1.26 V, vcml 2.375 and 2.625 V) 21 need source stepping. With the three buffers replaced by ideal sources all 48 converge by gmin stepping, and each buffer alone brings failures back (vrefp 21, vfine_ref 11, vrefn 9). In the ring deck the core alone is enough to fail: with ideal buffers, three of six settings at the crossing find no operating point.

   The start-up has little margin at this crossing. Its inverter (MPS 0.5/20 µm against MNS 1/1 µm) trips at vbn = 0.387 V, 13 mV under the working 0.400 V, so start rests at 0.25 V on the steep part of its transfer (0.036 V at tt). The margin is 60 mV at tt and 94 mV at ss. MNI stays off, its gate 0.31 V under its source.

   The changes below were tried on the netlist. The second column counts the conditions of the cell alone that need source stepping, the third the ring deck's settings at the crossing that converge (band 15 at DAC 0, 512 and 1023, band 8 at 512, band 0 at 0 and 1023), and the last the change of the output currents over tt, ss and ff at 27 °C.

   =======================================================  ============  =========  ===============
   Change                                                   Cell (of 48)  Ring deck  Output current
   =======================================================  ============  =========  ===============
   none                                                     21            0 of 6
   nulling resistors on the output side of the capacitors   11            5 of 6     0.000%
   that, and MNS 4/1 µm × 4 (trip 0.275 V at the crossing)                0 of 4
   that, and MN2C as wide as MN2                                          0 of 4
   MPS 0.5/2 µm and MNS 8/1 µm × 8, MNI 2 or 32 µm wide     24
   100 kΩ to 1 MΩ across each buffer's mirror               13 to 22
   NMOS from vdd into vcn, gate on tap_f                    19 to 22                 up to +0.41%
   NMOS from vdd into vcn, gate on tap_p                    0                        +6.5 to +29%
   matched 3 µA sources into vcn and vbp                    22                       −0.13 to −0.23%
   3 µA source into vcn, resistors moved                    0             6 of 6     +27 to +36%
   MNS 4/2 µm × 8 and MPS 0.5/5 µm (7d6e129)                23 (*)        not run    0.000%
   that, MNS as a diode 0.5/4 µm on start, MNI 20/0.5 µm    6 (*)         not run    0.00 to +1.5%
   that, with MNI 10/0.5 µm                                 9 (*)         not run    0.00 to +0.51%
   =======================================================  ============  =========  ===============

   With the moved resistors the remaining setting (band 0, DAC 1023) stops at the same 6.43·10⁻⁷ S. Two of the four settings with the wider MNS converged only by ngspice's transient operating point. The stronger start-up moved the stop to 3.45·10⁻⁷ S. The NMOS gated by tap_f adds 2.1% at ff and 105 °C. Seeding all 55 bias nodes of the ring deck with the cell-alone solution did not help either (two of three settings failed and the third converged only by the transient operating point). Only an injection that stays in the core at the working point removed the jump, and those tried moved the outputs far beyond 1%. A start-up that keeps injecting until the core is fully on at any shunt, with no lasting share of the core current, has not been found, so the core and buffers are unchanged and this crossing stays open. The chain deck still needs its nodesets at ss (the chain bench without them found no operating point at ss, `signoff sim` on 29c8766).

   A start-up inverter that trips well under the working vbn was drawn and run (commit 7d6e129). MNS is 4/2 µm × 8, twice the core's W/L at the core's own length, and MPS is 0.5/5 µm, so the inverter changes state at a few percent of the working core current, and MNS still leaks too little at ff and 105 °C to hold start down in the zero-current state (start 1.06 V there with vbn at 0). The trip point is the vbn at which a copy of the inverter, driven from a swept source, crosses vdd/2. vbn and start come from the operating point of the cell alone, with the outputs held as above and the passives at the MOS corner's own setting (hand runs of the schematic at 7d6e129).

   ==============================  ========  ========  ===========  ==================  =========
   Condition                       vbn (V)   Trip (V)  Margin (mV)  Margin before (mV)  start (mV)
   ==============================  ========  ========  ===========  ==================  =========
   tt                              0.3459    0.1916    154          60                  5.0
   ss                              0.3543    0.1464    208          94                  4.3
   ff                              0.3320    0.2159    116          38                  5.8
   ss, −40 °C, 1.26 V, 2.625 V     0.3996    0.2905    109          13                  5.8
   ff, 105 °C, 1.14 V, 2.375 V     0.3034    0.0772    226          130                 4.4
   ==============================  ========  ========  ===========  ==================  =========

   With start under 6 mV, MNI is off by more than 0.5 V everywhere, and the output currents and references of the bias_startup bench are the same as before to four digits. The core now leaves the start-up at a lower current and builds up the rest by itself, so it settles later. Settling is counted from the end of the second supply ramp (`signoff sim` of the bias_startup bench at 7d6e129, schematic, against the same bench at fdddae5):

   ==============================  =======  ===================  ====================  ==========
   Condition                       Started  vdd first (ns)       vcml first (ns)       Power (mW)
   ==============================  =======  ===================  ====================  ==========
   tt                              1        18.8 (16.8 before)   608 (360 before)      0.7935
   ss                              1        253 (47 before)      855 (500 before)      0.7180
   ff                              1        10.3 (9.3 before)    405 (232 before)      0.8858
   ss, −40 °C, 1.26 V, 2.625 V     1        56.7 (17.6 before)   643 (432 before)      0.6408
   ff, 105 °C, 1.14 V, 2.375 V     1        33.4 (35.4 before)   568 (329 before)      1.060
   ==============================  =======  ===================  ====================  ==========

   The logic's start-up step waits 125 reference cycles (1.0 µs) for the bias and the ring, so the slowest case, 855 ns at ss with vcml first, leaves 145 ns for the ring's own start. The model bench's cold_lock at tt stayed at 16.4 µs with the new start-up (`signoff sim` of the model bench at 3fc54c3).

   This start-up is not in the product. It was merged with the held-source TVC and taken out with it after the sign-off run of f158bb5 failed the loop at ff, although a hand run of that run's first failing deck counted with this start-up and the earlier TVC (Matched splitters and a held source node). The whole loop has not been run with the start-up alone, so the cell keeps its earlier start-up, and its trip margin at the slow-and-cold crossing (13 mV) and at ff (38 mV) stays listed under crossing-slow-cold.

   The stronger pull-up adds 1.9 to 4.6 µW. lv_stress is unchanged (1.269 V at the slow-and-cold crossing). The slowest start, 855 ns at ss with vcml first, takes most of the 1 µs that the start-up sequence allows for bias and ring together.

   The benches that hold the cell gave their earlier figures with the new start-up (`signoff sim` at 7d6e129, schematic). The tdc bench without mismatch read tvc_transfer 6.116% at tt, 12.03% at ss and 14.92% at ff (the last two already open), with the reset ending at 5.09, 6.96 and 3.83 ns and lasting 1.53, 2.02 and 1.15 ns. The chain bench counted without error at tt and ss (meas_count 38, ring 5.4547 and 4.3479 GHz), and the ring bench at tt read 1.0201 to 4.8964 GHz with 10.826% overlap. The loop and model benches were not run.

   The margin does not cure the operating point at the crossing. In the same hand deck the cell alone needs source stepping at 23 of the 48 conditions, with the new start-up as with the old one. With a fixed shunt the cell now stays in the low state up to 4·10⁻⁷ S and is in the working state at 2·10⁻⁷ S. A start-up that keeps injecting while vcn is low was tried too: MNS as a diode on start, which sets MNI's gate about 0.1 V over vcn at the working point, and MNI widened. It moves the jump to between 10⁻⁶ and 6.6·10⁻⁷ S and brings the count to 6 or 9, but the crossing itself still needs source stepping, start is no longer low, and the wider MNI adds 1.5% at ff and 105 °C through its lasting share of the core current. It was not kept, and the ring bench was not run at the crossing, because the cell alone does not converge by gmin stepping there. The rows marked (*) in the table come from this deck, and their output currents are compared over the five conditions above.

   The ring bench's kicked and power-up decks no longer carry the fixed bias nodesets. Its later runs are still seeded with the operating points of the same run's earlier decks at the same code or band, which are solutions of the same circuit and not set values. Without the fixed nodesets the bench converged at every deck at tt, ss and ff, with the figures it gave before (`signoff sim` of the ring bench at commit f6f0143, schematic). At the crossing it still stops at its first deck (band 15, DAC 512), with a singular matrix at net17 of the bias cell during gmin stepping.

   ======  =================  ==================  ===========  ============
   Corner  Band 0 low (GHz)   Band 15 high (GHz)  Overlap (%)  Deck CPU (s)
   ======  =================  ==================  ===========  ============
   tt      1.0201             4.8964              10.826       345
   ss      0.7685             3.8784              10.04        370
   ff      1.411              5.9332              10.064       445
   ======  =================  ==================  ===========  ============

   The chain, model and loop decks keep their bias nodesets until the cell converges without them.

Ring and DAC
------------

Resistive loads gave a falling tuning curve
   With plain rppd loads the frequency fell as tail current rose, because the swing grew with the current. Each stage now has a cross-coupled npn13G2 latch pair beside its switching pair on the same loads, and the DAC and fine currents go to the main tail only. The delay then follows the ratio of main to latch tail current, and the frequency rises with DAC code and vfine in every band at every corner (ring bench, monotonic = 1 at tt, ss and ff).

Band switching drove the base-collector junction forward
   With plain level shifters a band change briefly left a tail on with its loads off, which took the base-collector voltage to 0.53 V. The shifter drivers are skewed so that loads join before their tails and leave after them, and a MIM capacitor holds the tail bias node. The worst base-collector voltage during switching is now 0.33 V at tt and 0.38 V at ff, close to the 0.4 V limit.

Range wider than planned
   rppd (about ±11%), MIM (about ±10%) and temperature move the ring by −25% to +35% over the corners, so covering 1.66 to 3.68 GHz at every corner takes about 4.4:1 at tt. The ring covers 1.02 to 4.90 GHz at tt, 0.77 to 3.88 GHz at ss and 1.41 to 5.93 GHz at ff (ring bench, schematic). The divider chain must count up to that ff top setting.

Band steps are not uniform
   A binary bank of equal current units gives steps linear in current, about 16% at the bottom band and 5% at the top, not a uniform 6.5%. The DAC spans 13 to 38% of f depending on band, so the least overlap is still 10% (ring bench, ss and ff).

DAC not monotonic under mismatch
   The dac bench sweeps every code at DC, with the bias cell, into a copy of the ring's DAC input (the PMOS diode and its offset sink), and takes the LSB from each run's own end points. Without mismatch at tt the LSB is 96.74 nA, the full scale 98.96 µA, the largest DNL 0.003 LSB and the INL 0.54 LSB. Over 20 mismatch samples at tt no sample is monotonic: the largest DNL ranges from 2.38 to 19.72 LSB (sample 18, at the 511 to 512 step), with the worst step at 511 in fourteen samples, at 255 in four and at 127 in two, and the INL from 2.66 to 13.76 LSB (`signoff sim` of the dac bench at commit 3d8b107, schematic). The 2 LSB sigma that had been estimated for the 511 to 512 step is under a third of the 7 LSB that the bit weights below give.

   Two kit terms set the error. Each unit (HV NMOS 0.3 by 2 µm at 100 nA) runs in weak inversion, so the 7 mV·µm threshold mismatch gives each unit about 15% sigma. The kit also draws its 3 nm width error once for each instance, whatever its m, which is 1% of a 0.3 µm device and does not shrink with the bit's size. The bit weights of the twenty samples show both: relative sigma 15% at bit 0, 2.3% at bit 5 and 1.04% at bit 9, where the threshold term alone would give 0.7%, so bit 9 alone carries 5.3 LSB sigma.

   Hand runs of the bench's deck with the same twenty seeds, at twelve codes (0, each power of two and 1023) and with only the unit and reference devices resized in the DAC netlist, gave each bit's weight. With units of 0.5 by 12 µm, nearer strong inversion, a unit's sigma falls to about 2.4% and the width term to 0.5 to 0.8% of each bit (bit 6 0.54 LSB, bit 9 2.49 LSB). With units of 1.5 by 36 µm a unit's sigma is about 0.8% and the width term about 0.2% (bit 6 0.19 LSB, bit 9 0.86 LSB). Both resized DACs gave an LSB near 104 nA against 96.7 nA, so the reference device must be rebalanced with any new unit.

   Resizing alone leaves the 511 to 512 step at about 1.1 LSB sigma even with the larger units, so the top bits must be unary. From these bit weights (estimates, not runs of a segmented cell), the step where a unary cell replaces the binary bits below it has about 0.62 LSB sigma with four unary bits of 0.5 by 12 µm units, 0.30 LSB with five, and 0.22 LSB with four unary bits of 1.5 by 36 µm units, whose array takes about 55,000 µm². 1 LSB over 20 samples and 15 to 31 boundaries each needs about 0.25 LSB, so the choice lies between five or six unary bits on the smaller unit, with a decoder of code[9:5] or code[9:4] in the cell, and four unary bits on the larger one. No segmented cell has been drawn or simulated yet, so dac_monotonic and dac_dnl stay open under dac-mismatch.

   Without mismatch the transfer is regular at every corner and at the fast-and-hot crossing (`signoff sim` runs of the dac bench of commit 3d8b107, schematic):

   ====================================  ========  ===============  =========  =========  =======
   Corner                                LSB (nA)  Full scale (µA)  DNL (LSB)  INL (LSB)  CPU (s)
   ====================================  ========  ===============  =========  =========  =======
   tt                                    96.74     98.96            0.003      0.54       258
   ss                                    91.98     94.10            0.003      0.55       126
   ff                                    104.01    106.40           0.003      0.56       94
   ff, 105 °C, vdd 1.14 V, vcml 2.375 V  141.13    144.37           0.003      0.60       105
   ====================================  ========  ===============  =========  =========  =======

   At ss with −40 °C, vdd 1.26 V and vcml 2.625 V, 664 of the sweep's points found no DC operating point (a singular matrix at net21 of the bias cell, between its compensation resistor XRNZ and capacitor XCNC, then gmin and source stepping failed) and were solved by ngspice's transient op, which left code 0 at 2.98 µA, so that run printed monotonic 0 and a DNL of 44 LSB in 1,598 CPU s. Codes 1 to 1023 of the same run give an LSB of 70.59 nA, 0.003 LSB of DNL and 0.54 LSB of INL. The failing node is in the bias cell, as in the ring bench at the same crossing (Slow-and-cold operating point). The bench now fails any run in which a sweep point falls back to the transient op.

Segmented DAC, drawn and kept apart from the product
   code[9:5] switches 31 unary cells of 32 units each (dac_unary), and code[4:0] stays binary in the old slices. Every current device, binary or unary, is built from one unit, an HV NMOS of 1 by 24 µm. At 100 nA it sits nearer strong inversion than the old 0.3 by 2 µm unit, with about 1.2% threshold sigma a unit, and the kit's 3 nm width error is 0.3% of a slice. From the bit weights above, the step from the binary part to the next unary cell then has about 0.15 LSB sigma (about 0.10 LSB from the thresholds of the 63 units involved and 0.11 LSB from the width errors of the six instances). Each unary cell draws its 32 units as one instance with m = 32, so its width error is drawn once, as for a binary slice. The units and the reference take about 30,000 µm² of gate. The reference diode has 208 units, which sets the LSB at tt to 96.5 nA (hand run of the bench's load at thirteen codes: 100.4 nA with 200 units).

   A decoder of the same cell's code inputs (dac_decoder) gives a row thermometer from code[9:8] and a column thermometer from code[7:5], each output from one gate of the form up | (a & b) (dac_gate, an AOI21 and an inverter on the 1.2 V rail), or two where a third input is needed. Each unary cell turns on with the row above it or with its own row and column, and drives its two steering switches from that gate's two outputs as the binary slices do. The decoder's output inverter (8 and 4 µm) drives a row of 16 cell inputs. The ports are those of the binary cell.

   The cell holds 473 MOS devices (36 in the reference and binary slices, 96 in the decoder, 11 in each unary cell), against 71 for the binary cell. Each whole-loop deck carries them, and the loop bench has not been run with the segmented cell.

   The DAC's output node has 228 fF at code 0, 246 fF at 511 and 512 and 263 fF at 1023 at 100 MHz with the bias cell, against 213, 227, 229 and 244 fF for the binary cell (hand AC runs at tt, output held at 1.4 V). Most of the 15 to 19 fF is the output wire load, raised from 15 to 30 fF for an array about 160 µm across.

   With quarter steps a code, most points of the bench's sweep fell back to gmin stepping in the segmented cell, and the tt sweep ran for over 20 CPU minutes. Sixteen steps a code on KLU converged directly at almost every point: codes 480 to 560 took 27 CPU s against 107 s, with the same currents within 3·10⁻⁶ LSB (hand runs of the bench's deck). A whole-code sweep fell back to gmin stepping at almost every code and was slower than either.

   Without mismatch the transfer is monotonic and regular at every corner (`signoff sim` runs of the dac bench, schematic, tt at commit abee34d, ss and ff at d3ddc27 on a loaded machine):

   ======  ========  ===============  =========  =========  =======
   Corner  LSB (nA)  Full scale (µA)  DNL (LSB)  INL (LSB)  CPU (s)
   ======  ========  ===============  =========  =========  =======
   tt      96.54     98.76            0.0002     0.03       237
   ss      91.79     93.90            0.0002     0.05       368
   ff      102.52    104.88           0.0001     0.02       997
   ======  ========  ===============  =========  =========  =======

   With the segmented cell the ring bench at tt met range_low (1.020 GHz), range_high (4.895 GHz) and band_overlap (10.8%) in 820 CPU s (`signoff sim` at d3ddc27, schematic). The chain bench at tt counted without an error (count_errors 0, meas_count 38, ring at 5.454 GHz) in 396 CPU s (`signoff sim` at d3ddc27, schematic). The loop and model benches have not been run with the segmented cell.

   With 20 mismatch samples at tt (`signoff sim` of the dac bench at commit d3ddc27, schematic, on a machine shared with other runs at a load of about 13 on its 8 cores) twelve samples (3 to 7, 12, 13, 15 and 17 to 20) were monotonic, with the largest DNL from 0.25 to 0.42 LSB and the INL from 0.33 to 0.75 LSB, in 330 to 871 CPU s each. Their LSB ranged from 92.6 to 101.8 nA through the reference's and the bias cell's own mismatch. Sample 16 swept every code, but one point went through gmin and source stepping to the transient op, so the bench failed it. Samples 1, 2, 8, 9, 10, 11 and 14 had not finished when the bench's limit of 19 minutes stopped them. dac_monotonic and dac_dnl therefore stay open, and whether samples 1 and 14 now sweep through is not shown by a whole run. In the earlier run at abee34d the finished samples took 363 to 941 CPU s, so the limit, set at twice 567 s, is too short for this cell on a loaded machine, and the sweep's many gmin fallbacks (172 in sample 16) are what makes it slow.

   The product keeps the binary cell. The segmented sheets (dac, dac_unary, dac_decoder, dac_gate at commit d3ddc27) are kept apart from it until every mismatch sample sweeps through within the bench's limit, the glitch at the major carries is cut without losing the DC sweep's convergence, and the loop bench has run with the cell's 473 devices.

Operating point lost in two mismatch samples
   In the first run of 20 mismatch samples (`signoff sim` of the dac bench at commit abee34d) the sweeps of samples 1 and 14 stopped at codes 872.56 and 295.56, with a singular matrix reported at the internal node of the bias cell's resistor XRH. Hand runs of the same decks reproduced both from scratch, without the sweep's history: an operating point at that code alone went through dynamic and true gmin stepping, source stepping and the transient op to NaN on every node, and the first singular matrix of sample 14 was reported at the source of xu[26].xmu, a unit device of an idle unary cell. The same points converged on SPARSE (both samples), with the bias cell's or the DAC's mismatch switched off (sample 14), and with the DAC's bias or the load's offset sink fed from an ideal source (sample 1), so the reported node is where KLU's factorisation gave up, not a fault of the bias cell. In two decoder gates, row2 and col4, the single input came in as up with a and b tied to vss, so both NMOS of the AOI21's series stack were always off and the node between them had no DC path at any code. With that input moved to a and b tied to vdd (the same function), both failing points converged from scratch on KLU in under 3 CPU s (hand runs, schematic). No nodeset was added.

Glitch at the major carries
   The 511 to 512 step into the bench's copy of the ring's DAC input (bias cell, diode and offset sink, 20 ps code edges, a hand deck at tt, schematic) left a glitch of −18.8 LSB·ns and settled within 0.5 LSB in 5.0 ns, and the step back left −0.9 LSB·ns (cell of commit abee34d). With row2 drawn as a gate whose single input enters as a (commit d3ddc27) the same deck gives −17.8 and −0.4 LSB·ns, settling in 4.6 ns, and unary cell 16 turns on 170 ps after bit 4 turns off (hand run at tt, schematic, not run at ss and ff). The binary cell gave −166 and −10.4 LSB·ns. In the segmented cell a unary cell turns on in the fourth gate stage from the code (two in the decoder, two in the cell) and up to the sixth at the carries whose column passes the decoder's any and all gates (31 to 32, 159 to 160, 223 to 224), while a binary bit's off switch closes in its first stage and its on switch opens in its second.

   Two effects make the glitch. The first is the delay between the paths. The second is the tail voltage of a switched cell: the off switch's drain sits on vcml, about 1.1 V above iout, and drain-induced barrier lowering puts that tail 26 mV above the tail of an on cell (hand run at tt). A cell that turns on must discharge its tail, about 56 fF, through its on switch, which takes charge from the output for about 1.5 ns. With the redrawn decoder below, steering the off current into vcml gave −15.3 LSB·ns at the 511 to 512 step and steering it into a diode at the output's voltage −5.8 LSB·ns (hand runs at tt).

   A redraw addressed both and was not kept. The decoder gave the complement of every row and column from one inverting gate (NOR2, NAND2 and inverters for the rows, NOR3, NOR2, AOI21, inverter, OAI21, NAND2 and NAND3 for the columns, 44 devices), each unary cell turned on through one OAI21 of those complements, and each binary slice drove its on switch through a stacked inverter scaled to its switches, with its off switch one inverter later, as in the unary cell. The off current went into a copy of the ring's DAC input diode inside the cell, so an off tail sat at the voltage of an on tail. The cell held 442 MOS devices. Its glitch at the 511 to 512 step was −3.2 and +3.4 LSB·ns at tt, −4.6 and +3.3 LSB·ns at ss and −2.4 and +3.2 LSB·ns at ff (up and back, hand runs of commit b5bdf00, schematic). At the 31 to 32 step it was −0.2 and +10.5 LSB·ns at tt, because iout and the dump diode sit 0.4 V apart near the ends of the range. The DC sweep, however, fell back to gmin and source stepping at almost every code: four codes took 138 CPU s without the dump diode and did not finish in 150 s with it, against 2.9 s for the kept cell, and the decoder and cells alone with the old binary slices took 47 s (hand runs at tt). The bench's tt sweep with the redraw did not finish in nine CPU minutes and was stopped. The redraw is in the history at b5bdf00, and dac-step-glitch stays open.

PFD, TVC and SAR
----------------

Skewed complements lost charge
   upb and dnb taken from the flip-flops' Q_N led up and dn by one stage, so both steering levels broke before they made, and the charge stored on the source drain went to the dump (4 mV for a 50 ps input). up now comes from Q_N and upb from Q, with two switches in every path.

Source drain acted as integrating capacitance
   The drain of the 200 µA source (about 80 fF) shared charge with vinp and compressed the transfer by 17% at 300 ps. The sources are cascoded from a low-voltage cascode reference.

Weak-inversion bias mirror
   The 6 µm/1 µm NMOS mirror of the TVC bias ran at a Vgs of 0.29 V and gave 8% more current at the higher drain voltage. 2 µm/2 µm devices in strong inversion hold the 1:10 ratio within 2%.

Slow comparator
   A PMOS-input StrongARM at 1.2 V held both outputs near 0.55 V for 200 ps, so a decision took 500 ps. A double-tail comparator, whose first stage releases the latch, decides in 170 ps.

SAR bits not cleared
   A 120 ps clear pulse on a 400 ps sample edge left the last MSB set, and it raised the CDAC at the start of the next conversion. Sample is buffered, and the bits clear on the sample level 0.1 ns late, so the code latch closes first.

CDAC settling race
   The second compare started before the raised side had settled, which gave code 12 for a 54 mV input. 6 µm/3 µm drivers with nand2_2 latch outputs fixed it at tt, with little margin.

Bench loading of ref
   The code-register flip-flops on the ref net slowed its edge and gave a 37 ps offset. The register clock has its own buffer, and a dummy on the PFD's fb input removes the last 3.5 ps.

CDAC island sizing
   The fixed island capacitance was cut after a run in which the MSB had not cleared, and the LSB became 33 mV. It is back at 16 units of 5 fF, which gives the 25 mV LSB.

Sample one-shot that never fired when cold
   The sample is set through MS1 (gate x) and MS2 (gate arb) in series, once x falls about 1 ns after ref. arb is pulled low by MA1 (gate x) and MA2 (gate track) while ref is low and set high by MA3 once track falls, so that one ref edge starts one conversion. At −40 °C with ss MOS, and with tt MOS at 1.14 V, vdd lies below the sum of the NMOS and PMOS thresholds, and MA1 lets go of arb before MS1 turns on. arb then floated up, pulled by the always-on 0.15/4 µm PMOS MA4 and lifted through MS2's gate as the node between MS1 and MS2 rose, so MS2 turned off before sq crossed the track inverter's threshold against the keeper MK2. The sample never rose, the reset watchdog held the TVC, and the SAR parked at code 8 at tt −40 °C 1.14 V and at ss −40 °C with 1.14 and 1.26 V (`signoff sim` of tdc_codes at 4bea6ea, schematic). In the bench's supply-ramp deck at ss −40 °C sq peaked at 0.26 to 0.30 V at 1.14 V and 0.49 to 0.53 V at 1.26 V, with arb at 0.98 and 1.13 V. Both of the pull-up's sources mattered: with MA4 taken out (no DC path on arb, so only a probe) the cell fired at 1.14 V, but arb still rose to 0.31 V and the sample came 1.69 to 1.89 ns after ref.

   MA4 is replaced by a keeper. A 0.3 µm inverter (MAI1, MAI2) drives arbn, and a 0.3/1 µm PMOS and NMOS (MAK1, MAK2) feed it back onto arb, so arb stays low from the fall of x until track falls and MA3 sets it, then high until ref falls and MA1 and MA2 clear it. MA3 and the MA1, MA2 stack overpower the keeper by about 8 and 30 times in W/L. arb always has a DC path through the keeper. The tried changes below are hand runs of the tdc_codes supply-ramp deck at ss −40 °C (netlist of 4bea6ea with the change), eight cycles each.

   ==============================================  ======  =======  =============  =============
   Change                                          vdd     Sampled  sq peak (V)    Sample (ns)
   ==============================================  ======  =======  =============  =============
   none                                            1.14 V  0 of 8   0.26 to 0.30   none
   none                                            1.26 V  0 of 8   0.49 to 0.53   none
   MA4 8 µm long                                   1.14 V  0 of 8   0.41 to 0.47   none
   MA4 8 µm long                                   1.26 V  8 of 8                  1.37 to 1.50
   MK2 2 µm long                                   1.14 V  0 of 8   0.38 to 0.43   none
   MK2 2 µm long                                   1.26 V  7 of 8   0.68 (first)   1.53 to 1.62
   MS1 and MS2 swapped, MA4 kept                   1.14 V  8 of 8                  1.42 to 1.49
   keeper in place of MA4                          1.14 V  8 of 8                  1.36 to 1.43
   ==============================================  ======  =======  =============  =============

   With MS2 next to vdd the node between the two PMOS no longer steps when x falls, and arb stayed under 66 mV. That form was not kept, because arb still depends on a pull-up losing a race, and x, now next to sq, lifted sq 0.1 V above vdd when ref fell during a conversion. With the keeper arb stayed under 31 mV until sq crossed vdd/2.

   With the keeper, tdc_code_follows reads 1 at all twelve settings (tt, ss and ff at −40 and 105 °C, 1.14 and 1.26 V), with spans of 9 to 15 codes, 9 at ss −40 °C at either supply (`signoff sim` of tdc_codes at ec35dc9, schematic). The decks at −40 °C with tt and ss MOS still find no operating point for the bias cell and run from the supply ramp, as before. With the passive crossings it reads 1 at all four settings of ff_passive_wcs and at three of ss_passive_bcs. At ss_passive_bcs −40 °C 1.26 V the ramp deck stopped 2.9 ns into the fifth cycle (timestep too small, reported at xbref.net1) while the SAR made its last compare. The same deck with a 30 ps step limit, or with reltol 1e-4, sampled and converted every cycle and read code_follows 1 with a span of 13 (hand runs). The SAR had never converted at that setting before, because the TVC did not sample. The bench now runs a ramp deck stopped on a too-small step once more at 0.7 of its 100 ps step limit, and all eight passive-crossing settings read 1 (`signoff sim` of tdc_codes on the crossings configuration at 2dca268).

   A keeper adds a metastable DC solution while ref is high. Operating points of the PFD, TVC, SAR and bias cell with ref held high landed there at ff −40 °C 1.26 V and ss 105 °C 1.14 V (arb and sq about 0.6 V), and a transient from that point fired one conversion within 8 ns and then sampled once on every ref edge (hand runs). With ref held low the solution is unique (arb low, sq low, track high), and every bench starts with ref low. Power-up from a supply ramp with ref high fired at most one conversion during the ramp, and ref stopped high for 60 ns, stopped low for 60 ns, and run at 25% and 90% duty gave exactly one sample on every ref edge at tt and at ss −40 °C 1.14 V (hand runs).

   The full tdc bench and the spur bench read as below before (4bea6ea) and after (ec35dc9) the change (`signoff sim` at each corner, schematic). static_phase_error is the worst of 20 mismatch samples at that corner.

   ==============================  ===============  ===============  ===============
   Figure                          tt               ss               ff
   ==============================  ===============  ===============  ===============
   ivt_error_pct                   6.11 / 6.05      12.03 / 12.59    14.92 / 14.92
   sample_delay_ns                 1.07 / 1.02      1.44 / 1.36      0.79 / 0.77
   done_ns                         3.30 / 3.26      4.58 / 4.49      2.49 / 2.48
   reset_end_ns                    5.09 / 5.04      6.96 / 6.86      3.83 / 3.82
   reset_length_ns                 1.53 / 1.53      2.02 / 2.02      1.15 / 1.15
   static_phase_error (ps)         16.7 / 16.7      20.0 / 20.0      16.7 / 20.0
   reference_spur (dBc)            −67.6 / −67.6    −59.3 / −59.3    −56.8 / −57.9
   ==============================  ===============  ===============  ===============

   The sample comes 20 to 90 ps earlier because MS2 is now fully on. The ss reading of ivt_error_pct is set at +5 ps, where it moved from 4.609 to 4.632 mV, 23 µV. The held difference moves by tens of µV while the bottom plates open, and the earlier cell alone read 12.34 and 12.60% at ss with XRD 24 and 26 µm long (sample 20 ps earlier and later) and 5.98 and 6.14% at tt (hand runs of the bench's nominal run). XRD at 28 µm put the sample back at 1.07 ns at tt and 1.43 ns at ss and read 6.27, 12.78 and 15.00% (hand runs), so XRD stays at 25 µm. The worst mismatch sample at ff reads one 3.3 ps bracket step above the earlier cell's, and the samples' sigma is 4.9, 4.5 and 5.2 ps at tt, ss and ff against 3.8, 4.8 and 5.6 ps before.

Divider chain
-------------

CMOS-only c2c stuck at 4.5 GHz
   The first c2c was an ac-coupled, self-biased inverter chain fed by a ±0.15 V input. LV inverters give only about 1.2 times gain at 4.5 GHz and dc-coupled stages drift off their trip point, so the output stuck high. The c2c now has an npn13G2 gain stage with a 0.6 V swing, then two ac-coupled, self-biased CMOS stages.

Cross-coupled pair latched the c2c
   A cross-coupled inverter pair between the two c2c phases had more hysteresis than the first stages' swing and latched the output. It was removed.

c2c input pair forward biased
   The ring swings to within 50 mV of vcml, and with the cascode base set by a mirrored current through a resistor the c2c input pair reached 0.42 to 0.57 V of forward base-collector voltage at ff and ss. The cascode base now comes from a ratio-set divider 0.3 V below vcml, which keeps it at 0.33 V or less.

Measurement counter lost its first count
   At ss the clear of the 12-bit counter released only 270 ps before the first counting edge, inside the kit flip-flop's reset recovery time. The window now counts from a third synchroniser flop.

Carry pulses shrank along the measurement counter
   In the lean counter each stage clocks the next with its carry pulse. With evaluating and precharging devices of similar strength the pulse narrowed at every stage at ss, and the upper stages missed counts (22 for 37 edges, hand deck of the counter at ss). The evaluating devices are now wide and the precharge narrow, so the pulse grows by about 30 ps per stage at ff and 70 ps at ss, and a window of 4,200 edges counts right at both corners (hand runs of the counter deck with the stage sizes of the schematic).

Keepers undid the toggle of the p-type stages
   The input node of a p-type stage follows q only once its clock returns high. Until then the keeper, driven from that node, fought stage 3 during the pulse and then pulled q back before the input node caught up, so toggles were lost at ss (hand deck). The keeper's pull-down in the p-type stage, and its pull-up in the n-type stage, now pass a device that the stage clock turns off during the pulse, and the keepers are 1 µm long.

Synchroniser sampled a falling meas_en early
   With the clocked PMOS next to the input node, a falling meas_en had to reach that node before the clock shut it off. The first flop took a falling edge 52 ps before the clk edge at ss and a rising one 17 ps after it, more than the 30 ps the chain bench allows on either side. The clocked PMOS now sits at the supply, so the node between the two PMOS stays charged, and the flop samples between 19 ps before and 7 ps after the edge at ss, 11 and 8 ps at tt, 8 and 6 ps at ff (hand runs, schematic). The kit flip-flop of the earlier cell sampled 63 to 103 ps before the edge at tt and ss.

Clock-output c2c at overspeed
   The divider's c2c runs at half the ring frequency and is unaffected, but the clock-output instance loses swing above the plan's range: 0.18 to 0.99 V at 4.35 GHz at ss and 0.08 to 1.03 V at 5.45 GHz at tt (hand runs, before the stages below were resized). The clock bench now holds the clock output at 3.5 GHz, the top of the range, at every corner.

Clock output too weak for a clock-tree root
   The clock bench drives the c2c with the ring's own swing and common mode at 3.5 GHz and loads clk_out with the input of a kit buf_16 and 50 fF. With the 8/4 µm output inverter clk_out reached only 1.069 V at tt (rail gap 10.9%, duty 45.4%). With the output at 16/8 µm and the second stage at 8/4 µm it still stayed between 0.43 and 1.10 V at ss, and never crossed vdd/2 (`signoff sim` at ss, commit 75c3cb5 plus those sizes), because the second stage swung only 0.27 to 0.91 V into the larger gates. Both inverter stages are now 8/4 µm, the second coupling capacitors 8 × 8 µm like the first, so the larger gates take little of the swing, and the output 20/8 µm for equal rise and fall. The rows then read duty 51.2, 52.7 and 50.4% and rail gap −1.8, 3.4 and −2.0% at tt, ss and ff (`signoff sim` clock bench, commit 7bad439). The divider's instance gets the same stages, so its delay into the prescaler changed and the chain bench was run again.

LV gates on the 2.5 V coupling network at power-up
   The first inverters' gates (ap, an) are ac-coupled to collector nodes on vcml, so a vcml ramp lifts them. The power-up bench reads the largest voltage across the terminals of every 1.2 V MOS in its flattened deck, with the c2c in it, and found 1.203 V at tt in both ramp orders, on the pump's vdd-wide devices, not in the c2c (`signoff sim` bias_startup, commit 7bad439). The self-bias network already clamps the coupled gates. With vdd off, the pass gate's PMOS (gate on vss) conducts from the gate node into the inverter output once the node is a threshold up, and the inverter's NMOS, turned on by the same node, holds that output at vss. With vdd up the NMOS pass gate does the same within about a nanosecond. Hand runs of the power-up deck with vcml stepping in 5 ns lifted ap to 0.94 V with vdd off and to 0.77 V with vdd up, and a 5 ns fall of vcml left it within 0 to 0.62 V. No clamp device was added. At tt, ss and ff the row lv_stress reads 1.235, 1.197 and 1.276 V, every figure set by the vdd rail and the ringing of kit-cell edges (`signoff sim` bias_startup, commit 7bad439). At the crossing of ss with −40 °C, vdd 1.26 V and vcml 2.625 V it reads 1.342 V, on the output NMOS of the clock-tree buf_16 (gate 1.285 V, drain −0.057 V): the c2c's output toggles while vcml ramps with vdd up, and the buffer's edge into 200 fF undershoots ground as its first stage overshoots vdd. The same 1.342 V came from `signoff sim` bias_startup at 2d44581. The buffer's output alternates between −0.057, +0.051, −0.032 and +0.024 V on successive time points 0.1 to 0.2 ns apart, which is the trapezoidal rule ringing on the deck's 1 ns largest step, not an edge of the circuit. In hand runs of the same deck the worst pair read 1.269 V with Gear integration at the bench's steps and 1.267 V with trapezoidal integration at steps of 10 ps or less from 500 to 650 ns, where the buffer's output stays above −3 mV and its first stage under 1.261 V, both on xclock.xn1 (drain to source, vdd 1.26 V). The c2c's output only falls from 0.66 V to vss there, so nothing was changed in the c2c. The power-up deck now integrates with Gear, which does not ring and at the bench's steps read within 2 mV of the 10 ps trapezoidal run, and the row reads 1.207, 1.149 and 1.262 V at tt, ss and ff, 1.269 V at the slow-and-cold crossing and 1.146 V at the fast-and-hot one (`signoff sim` bias_startup, schematic, 31b6ffd), with bias_start met in each.

Prescaler output too weak at a passive crossing
   With ss MOS, bcs passives and HBT, 105 °C, 1.14 V and 2.375 V (corner ss_passive_bcs of the crossings configuration), the ring's highest setting runs at 5.99 GHz, and the chain bench counted 12 miscounts on the earlier sheet (`signoff sim`). The prescaler's output pclk peaked at 0.58 to 0.90 V, so mc stood at 0.4 to 0.68 V and the modulus was undefined. The single output inverter (3/1.5 µm, driven from q1b) had to charge the counter's clock net, about 60 to 70 fF as estimated from the gates and wire on it, while q1b was low for only about 235 ps. Widening that inverter to 8/4 µm and q1b's own inverter to 2/1 µm still left pclk under 0.91 V, and q1b then no longer fell below 0.19 V (hand run). The output is now a taper of three inverters from q1b (1.5/0.75, 4/2 and 10/5 µm), which keeps pclk in phase with q1 and loads q1b less than before. M24 is the last stage, at its old place on the sheet, and the two new stages follow at the end of the sheet.

   Hand runs of the divider, bias cell and a load c2c on a sinusoid at the ring's top frequency, at M = 7, compared the two sheets (schematic, ad9cdd4 before and cb75299 after). At ss_passive_bcs pclk now swings from rail to rail and every fb period holds 14 ring cycles. The delay is taken from the rising edge of the c2c's output (half) to pclk, both at vdd/2.

   ===============  =========  ===============  ==================
   Corner           Ring       pclk rise 20-80  delay half to pclk
   ===============  =========  ===============  ==================
   tt               5.46 GHz   128 to 46 ps     285.5 to 304.4 ps
   ss               4.35 GHz   172 to 62 ps     401 to 431 ps
   ff               6.52 GHz   95 to 34 ps      207 to 219 ps
   ss_passive_bcs   5.99 GHz   62 ps after      not compared
   ===============  =========  ===============  ==================

   The two added stages delay pclk, and so fb, by 19 ps at tt. The loop bench measures the divider's delay and fb rise in its own alignment run, and the time from an mc edge to the next rising edge of half moved by less than 4 ps in the same runs (184 ps or more at ss). The taper adds 0.07 mW on vdd at tt with the ring at 3.5 GHz (hand run).

   The chain bench's operating point at ss and ff depends on the order of the prescaler's devices, although the prescaler sits on vdd apart from the ring. With the taper drawn with M24 as its first stage, or with the new stages placed ahead of M24, gmin and source stepping failed with a NaN in the self-heating model of the ring's HBT xring.xq1a at both corners (`signoff sim` at ss and ff, and hand runs of the same decks). The earlier sheet and the order kept here pass it. The prescaler does not load the ring, so its order only changes the solver's path into an operating point that stays fragile, and the benches' initial states are the place for a lasting fix.

   The chain bench gave the figures below with the new sheet (`signoff sim` runs of cb75299, schematic). At ss_passive_bcs the measurement counter read 19 for 38 prescaler edges (meas_count_errors 19), while count_errors stayed 0. There pclk is high for only 245 ps, and the counter's gated clock gclk then falls only to 0.12 to 0.21 V through its 0.3 µm pull-down, so the first ripple stage misses edges (6 toggles for 9 edges in a hand run of cb75299). The same counter counts every edge of an ideal 1.5 GHz clock with a 334 ps high time at that corner, with 100 and 215 ps edges alike (hand runs of the counter alone). At ss the chain bench counted without a miss on bbadba8 (`signoff sim`, 260 CPU s). The loop bench was first run with the new sheet in the sign-off run.

   ===============  ============  ==========  ==========  =====
   Corner           count_errors  meas_count  Ring        CPU s
   ===============  ============  ==========  ==========  =====
   tt               0             38          5.4546 GHz  329
   ss               0             38          4.3479 GHz  259.6
   ff               0             37          6.512 GHz   319.4
   ss_passive_bcs   0             19          5.9909 GHz  580.5
   ===============  ============  ==========  ==========  =====

Gated clock too slow for the shortest prescaler pulse
   The gated clock's pull-down (M17 in counter_enable) was 0.3 µm, against a pull-up of two 2 µm PMOS in series and a load of about 3 µm of gate in the first ripple stage. Driven by the pclk waveform of the chain run at ss_passive_bcs (high for about 245 ps), gclk fell below vdd/2 only 141 to 149 ps after pclk rose and stayed at 0.10 to 0.18 V, and the counter read 25 for 37 edges (hand runs of the counter alone, schematic). M17 is now 1 µm. gclk then falls below vdd/2 in 63 to 67 ps and reaches vss in every cycle, and the counter reads 37 for 37 edges in the same deck. A wider M17 still turns on only as pclk rises, so gclk cannot fall before clk. The chain bench gave the figures below with the new sheet (`signoff sim` runs of f82f867, schematic). meas_count reads 37 at ss_passive_bcs, as at ff, because the window falls at another prescaler phase, and meas_count_errors is 0 at every corner. The loop bench was not run with the new sheet.

   ===============  ============  ==========  ==========  =====
   Corner           count_errors  meas_count  Ring        CPU s
   ===============  ============  ==========  ==========  =====
   tt               0             38          5.4547 GHz  242.5
   ss               0             38          4.3479 GHz  254
   ff               0             37          6.512 GHz   319.4
   ss_passive_bcs   0             37          5.9909 GHz  544.3
   ===============  ============  ==========  ==========  =====

Ring bench stopped in the HBT model at ss MOS with bcs passives
   At ss_passive_bcs the ring bench found the operating point of b0_d0 and then stopped 164 ps into the transient (timestep too small at xc2c.xq6, after a NaN in the HBT self-heating), `signoff sim` of the crossings configuration at 2d44581, schematic. Q6 is the clock c2c's cascode. In that run its base-collector voltage reached 0.40 V, and 0.42 V in a hand run of the same deck cut to 300 ps, which ran through. Hand runs of the bench's deck point to the kit's HBT model at that corner rather than to one bias point:

   ======================================================  ===================================
   Change to the deck                                      Result
   ======================================================  ===================================
   none                                                    stops at 164 ps, xc2c.xq6
   R3 from 11.4 to 14.4 µm (vcas 60 mV lower)              stops at 2.96 ns, xc2c.xq6
   ideal 25 µA sinks on both cascode emitters              stops at 2.96 ns, xc2c.xq6
   Q5 and Q6 without self-heating                          stops at 5.89 ns, xc2c.xq4
   every HBT of the deck without self-heating              stops at 1.01 ns, node outp
   Gear integration                                        stops at 344 ps, xc2c.xq6
   kicked start in place of the held one                   stops at 2.06 ns, xring.xq1a
   hbt_typ in place of hbt_bcs                             runs the whole 9.06 ns
   ======================================================  ===================================

   With vcas 60 mV lower both of the c2c's pairs stay under 0.36 V of base-collector voltage, and the run still stops on Q6 as it switches on. From a kick the same deck stops on the ring's own xring.xq1a, and without any self-heating it stops on outp, each time as outp falls through outn, on a smooth waveform. Moving any one of the HBT's re, rcx, rbx, cje, cjc, cjcp or tf from its bcs value to its typical one lets the same deck run through the whole 9.06 ns (is and ibei alone do not, stopping at 1.01 and 6.86 ns on Q6), and so does the bench's own deck at 0.7 or 0.5 of its time step. The stop is therefore a solver failure at one point of the step sequence, not a state of the circuit, and no change to the c2c was kept. The bench now runs a transient that stops on a too-small time step once more at 0.7 of its step, which only adds steps a cycle. At ss_passive_bcs b0_d0 took that second run, and the bench read 1.0249 to 5.4047 GHz with 12.840% overlap, monotonic, with the largest base-collector voltage 0.299 V, in 416 CPU s (`signoff sim` of the crossings configuration at 8694c37, schematic). At the same commit tt gave 1.0201 to 4.8964 GHz with 10.826%, monotonic, in 333 CPU s, and ff 1.4110 to 5.9332 GHz with 10.064% in 424 CPU s, as before, and no run at either corner took the finer step.


Logic in the loop and the loop bench
------------------------------------

Unknown levels clocked the accumulator
   An adc_bridge with different low and high thresholds gives X between them, and Icarus treats a change from 0 to X as a clock edge, so the accumulator took extra steps. Every bridge into the logic has one threshold at vdd/2.

d_cosim output delay
   d_cosim delays its outputs by 1 ns unless told otherwise, which is an eighth of the reference period. It is set to 100 ps.

fb edge ahead of the first ref edge
   The divider gave an fb edge before the first ref edge, so the PFD latched DN and the loop saw −7.4 ns and slipped a cycle. The divider is held in reset until a set release time, and the first compared ref edge is placed 100 ps before the first fb edge measured in a parked run of the same loop.

ref driver delay
   The kit buffer that drives ref adds about 60 ps, and the first error came out at 46 ps instead of 100 ps. The parked run measures that delay and the bench subtracts it. The first error is now 94 ps, and the remaining 6 ps is not traced.

Logic outputs undefined at the operating point
   d_cosim holds its outputs low until its first event, so at the operating point the divider was out of reset with undefined dynamic latches, and the operating point failed. The wrapper drives each output relative to its preset, and the bench restores the level with a kit buffer or inverter, so the operating point is the preset state.

Metastable ring and divide-by-2 at the operating point
   The ring and the divide-by-2 gave NaN or no operating point, and ngspice's own fallbacks did not recover it. The bench sets initial states on outp, outn and the divide-by-2 nodes (halfp, halfn, mp and mn), which also starts the ring without a kick. Renaming those nodes breaks the loop bench.

Loop run time
   The whole loop has about 1,900 MOS and 38 HBTs, 2.7 times the 700 devices the plan assumed (the SAR has 426 MOS and the divider 796, mostly kit standard cells). Device evaluation is 81% of the time, KLU was no faster and a looser reltol did not cut iterations. The 50-cycle run took 88 CPU minutes against the planned 15 to 25, so the bench runs 35 cycles. A smaller SAR and counter are the way to bring it back.

CI past its time limit
   A clean-clone CI ran 126 minutes and failed. The loop bench was listed last and started behind 29 other runs, and the ring bench ran four ngspice processes of its own while signoff already filled every core, so the chain runs passed their 30-minute limit. Every bench script now runs one ngspice at a time, the loop bench is listed first, and each run's CPU time goes to cpu.csv in its folder.

Loop bench started late in the sign-off run
   Listing the loop bench first in haavi.toml did not move it. signoff starts the runs in the order of the rows of the locked limits, which name the ring, chain and tdc rows (with the twenty mismatch samples) before the loop rows, so the loop's first run started 25 minutes into a clean-clone CI. Its limit is 28 minutes, which keeps CI within 60, and the loop rows stay open until the loop fits.

Loop run cost follows the MOS count
   A one-cycle loop deck at tt spends 85% of its time loading devices, at about 4 Newton iterations for each 5.7 ps step, and the cost is close to proportional to the MOS count: dropping the 418 MOS of the measurement counter cut the transient by 21%. The step is held by the 50-steps-a-cycle rule, not by truncation error, and neither KLU (its operating point failed) nor abstol = 1e-10 (10% fewer iterations) was worth keeping. The parked run now stops a quarter period after the first fb edge is due and takes the ring frequency from the ring's own edges, which gave 3.495803 GHz against 3.4958 GHz from the ring runs. On the cells before the lean counter and SAR the loop bench took 4,862 CPU s at tt: 232 s of ring runs, 312 s parked and 4,315 s for 302 ns of locking (signoff sim at tt, 14.3 s per simulated ns).

Whole transistor loop over 30 minutes
   With the lean counter and SAR the whole transistor loop still costs about 10 CPU s per simulated ns at tt, so settling from the 100 ps step needs about an hour. As the specification allows for a corner over 30 minutes, two runs stand in for it. The settling run has the ring, both c2c and the divider behavioural in the phase domain and fitted at the corner: the ring's frequency in the parked loop, its gains per DAC code and per volt of vfine from the bench's ring runs, the DAC's current per code from an operating point of the DAC cell, and the first fb edge from the parked run. It carries no waveform at the ring frequency, so its 50 cycles took 658 CPU s. The second run is ten reference cycles of the whole loop on transistors, started at the settled DAC code and static phase error. locked needs both runs: the settling run within ±25 ps and 2 DAC LSB over its last 20 cycles, the transistor run within the same over its ten, and in both the DAC code equal to the preset plus the accumulated 2·code − 15 times the gain, moving first toward the starting error. At tt the settling run went from 102.3 to 3.0 ps, and the transistor run held 2.8 to −10.0 ps at DAC 153, with every fb period 28 ring cycles and 12.83 mW (`signoff sim` at tt, 1,878 CPU s, schematic).

Settling held by the DAC step
   From cycle 20 to 29 of the settling run the error stayed between 21.7 and 27.0 ps at DAC 152, because one DAC LSB is 0.8 MHz and the proportional path holds the rest of the frequency error until the accumulator's fraction carries. The run enters ±25 ps only at cycle 23, so the bench runs 50 cycles. The logic now passes the fraction to the DAC's LSB through a first-order delta-sigma (below).

Fit of the phase-domain ring
   The transistor run drifts by about −1.4 ps per cycle at DAC 153, so the transistor ring is about 0.4 MHz faster there than the fit, which takes its DAC gain from codes 146 and 178 in the ring alone. The drift is half a DAC LSB and the proportional path holds it within the ten cycles.

Divide-by-2 phase from the start-up
   With the redrawn TVC the transistor run started at 291.3 ps instead of the settling run's 9.8 ps, and it did not lock (`signoff sim` at tt). Its first fb edge came 266 ps, about one ring cycle, later than the parked run's. The divide-by-2 settles in either phase from the ring's start-up, and the transistor run's operating point (DAC 153 and the pump on, against DAC 146 and the pump off in the parked run) took it to the other phase. A hand run of the locked deck with its operating point at DAC 153 and the code written to 146 after 60 ps gave the later edge too, while parked decks with the pump switched on after the operating point, or with the ref edge moved, gave the parked run's edge. Writing the settled code only at the divider's release kept the phase, but the ring then reaches its new frequency with a time constant of about 4 ns, which put the first edge 11 ps from the prediction. Keeping the pump off until the release in every run made the whole-loop operating point fail at DAC 153, with every method ngspice has. The bench now runs the transistor run's own deck with ref held low up to the first fb edge, which is alike to the transistor run up to its first ref edge, and aligns ref to that edge.

TVC transfer judged against design values
   The first bench compared the TVC output with 200 µA × T / 200 fF, so the corner movement of the constant-gm current (190 µA at ss, 227 µA at ff) and of cap_cmim showed up as a 18% and 28% error, though it is a gain that the loop takes per corner. The bench now measures the converter's own current (DC into the held node) and capacitance (at 1 GHz) in the same run, and judges the transfer against those. It also prints the gain, 0.99 mV/ps at tt, 0.83 at ss and 1.24 at ff, for the loop model.

S-shaped TVC transfer
   The node capacitance depends on frequency (at ss, 451 fF at 10 MHz against 224 fF at 1 GHz), because the steering path behind the switch resistance cannot follow a short pulse. The transfer is about 1.9 mV/ps near zero and 0.98 mV/ps at 200 ps. Against the 1 GHz capacitance the shape stays within 6.5% (tdc bench, hand runs at tt, ss and ff), and the circuit was left as it is.

Comparator offset at a low common mode
   At 0.02 V common mode the PMOS input pair of the SAR comparator sits in heavy inversion, its first stage has a gain of about 1, and the hold devices set the offset (about 30 mV sigma in a standalone run). The CDAC islands are now lifted by about 0.5 V while the SAR converts, which took the worst of the first twelve mismatch samples from 70.6 ps to 48.3 ps. Two samples are still over 25 ps, so static_phase_error stays open. Wider hold devices cut the offset further in a standalone run, but with the lift the LSB compare ran into the timeout and gave even codes only, so they were not kept.

Samples with no operating point
   Two of the twenty mismatch samples fail every step of the operating point with NaN in the kit cells. A nodeset on the TVC nodes, which have no DC path, was added for them. It did not cure either sample. The fix is the TVC held in reset (below).

TVC reset end at ss
   The TVC reset ended at 7.80 ns at ss against 7.5 ns. The reset delay chain is one delay cell shorter, which gives 7.30 ns at ss and leaves the reset 1.01 ns long after done at ff, with no margin left there.

Doubled TVC current
   400 µA was tried to raise the gain against the comparator offset. The 3 µm steering switches saturate at that current and wider ones add 225 fF to the TVC node, so the gain did not rise and the change was reverted.

SAR logic of kit cells
   The step register, bit latches, delay-line timeout and code latches took 402 of the SAR's 426 MOS, and the SAR still timed out in every conversion (done at sample + 2.3 ns at tt). The logic is now custom. Each bit is a pair of precharged rails set by the comparator while the bit is armed, the bit above arms the next one, the timeout is an RC on rppd and the code is held on an inverter gate. The SAR has 163 MOS, and the tdc bench took 138 s of CPU at tt against 341 s (`signoff sim` runs, schematic).

Rails left half set
   The first rails were plain domino nodes. The decision pulse ended while a rail was still at 0.2 V, where the 6 µm PMOS driver from vrefp has about 0.1 V of overdrive, so the bottom plate took 500 ps to reach vrefp and the next compare saw the old residue. Each rail now has an inverter, a keeper and a weak hold device, so a rail that the pulse has started always falls to vss, and its stack is 2.5 µm.

Comparator fired again too early
   With the clock gate switching as soon as op and on crossed mid-rail, the next compare started before the latch was clear and before the CDAC had settled, and residues of a few mV repeated the previous decision. The clock gate's pull-down is 1 µm, so the comparator fires only once op and on are near vdd, 160 ps after the rail falls at tt and 230 ps at ss (hand runs).

Clock gate loaded op more than on
   A plain three-input NAND had op at the top of its stack and on in the middle, so the falling clkb kicked op harder than on, and the first hand runs leaned towards low decisions. op and on now take both stack positions in two parallel pairs.

MSB offset from the stack order
   With arm at the bottom of each rail stack and the other rail's gate in the middle, the middle device's source fell from a level left by the previous conversion when keep rose. That dipped the other rail by 90 mV, the two MSB drivers pulled their plates back at different rates, and the island moved by 3.5 mV before the first compare, in a direction that depended on the previous code. arm now sits in the middle and the other rail at the bottom, and the island holds its input within 0.15 mV through the lift (hand runs, tt).

Code hold nodes without a DC level
   The code is held on an inverter gate from done until the next sample. With only an open transmission gate on that node it had no DC level, and the operating point of the tdc bench fell back to the transient method at every corner. A stop timer parks the code at 1000, the code just above the converter's 7/8 transition at zero (the accumulator steps by 2·code − 15, so 1000 adds +1) once sample has stayed low for 25 ns (15 ns at ff, 43 ns at ss). The tdc decks' operating point now converges by source stepping at every corner, as with the old SAR (`signoff sim` runs). The bench's own code-register flip-flops stay bistable at DC, so the method ngspice ends on still changes with small edits elsewhere in the deck.

Timeout resistor and the ss operating point
   An rppd from sample to the timeout node, and also one from vdd, made every operating-point method fail at ss with NaN, while an ideal resistor in the same place converged. The 11.5 kΩ rppd now hangs from vss and discharges a 150 fF node that is charged while sample is low. MOS-only timers spread 2.3 times between ss and ff, against 1.8 for this one (2.7 ns at tt, 3.6 at ss, 2.0 at ff).

Stronger keep driver raised the TVC node capacitance
   An inv_4 on keep lowered the impedance behind the fixed caps and raised the TVC node's capacitance at 1 GHz from 202.6 to 203.3 fF, which took tvc_transfer from 6.02 to 6.61% at tt. keep is driven by an inv_2 as before, and a 2 µm precharge holds the CDAC driver gates firmly, which gives 202.5 fF.

tvc_transfer scatter from the time step
   tvc_transfer is decided at ±50 ps, where three identical −50 ps cycles of one ff run spread by 0.3 to 0.55 mV with the bench's 40 ps step and by 0.05 to 0.2 mV with a 5 ps step. At 5 ps the old and new SAR give the same TVC output within 0.25 mV, and the −100 ps point reads 119.6 mV against 127.5 mV at 40 ps (hand runs, ff). With the new SAR the row reads 6.11% at tt, 6.51% at ss and 5.77% at ff, against 6.02, 6.53 and 5.17% before (`signoff sim` runs, schematic), and the residue after reset fell from 0.004 to 0.0003 LSB at tt.

TVC and CDAC nodes floating between windows
   The TVC nodes and the CDAC islands had no DC path between resets, so the tdc deck needed a nodeset, three mismatch samples found no operating point, and silicon would power up undefined. The TVC is redrawn by hand (tvc and its two tvc_side halves). An RC delay from ref arms a sample latch, an RC timer from done ends the reset, and a stop timer holds the reset on whenever no window is open, at power-up and with ref stopped included. The kit delay chains, flip-flops and logic are gone, and the TVC has 51 MOS against 126. The nodeset is out of the bench. Sample now comes 1.14 ns after ref at tt, 1.53 ns at ss and 0.85 ns at ff, done at 3.37, 4.67 and 2.54 ns, and the reset ends at 5.16, 7.04 and 3.88 ns, so it lasts 1.79, 2.37 and 1.34 ns (`signoff sim` of the tdc bench at each corner, schematic).

Comparator offset behind a preamplifier
   The double-tail comparator's offset at the low common mode (about 30 mV sigma, above) was the largest term of the static phase error. An always-on PMOS preamplifier with cross-coupled neutralisation capacitors now drives the comparator, and the latch pull-downs open only as the first-stage outputs rise. Over the twenty samples the zero-code offset is 1.7 to 21.7 ps (sigma 5.7 ps, worst at sample 4), and every sample finds its operating point without a nodeset (`signoff sim` of the tdc bench at tt with 20 samples, schematic).

Preamplifier tail at ff
   The preamplifier's tail first took its gate from vrefn, and the tdc bench's two-instance source deck lost its operating point at ff. The tail is biased from its own gate at vss.

First Newton step into NaN
   In some mismatch samples the first plain Newton step of the transient's operating point ran a kit buffer into NaN, and every fallback started from there. The tdc decks start with gmin stepping (`.option noopiter`).

Bench code register
   The tdc bench registered the code through four kit flip-flops with their own clock branch, a quarter of the deck's devices. It now reads the SAR code at the next ref edge, where the logic registers it, with a 2 fF load on each bit for the logic's input. The tdc run took 100 CPU s at tt and a mismatch sample 43 to 72 s.

TVC source out of compliance at ss
   With 2 µm steering switches the upper switch of the integrating path ran out of drive at ss once its node rose above 0.1 V. The source node climbed from 0.51 V with 0.1 V on the held node to 0.87 V with 0.15 V, and the current fell from 190 to 137 µA at 0.2 V (DC sweep of the tdc bench's source deck at ss, hand run). The held node then took 440 fF at 10 MHz against 211 fF at 1 GHz, and the transfer fell from 1.02 mV/ps at 25 ps to 0.87 mV/ps at 200 ps. The integrating and dump switches are now 3 µm and the idle switch stays at 2 µm, which holds the current within 1% up to 0.25 V at ss and brings the node to 233 fF at 1 MHz (tdc bench at ss, `signoff sim` at 048a848).

Wider steering switches stored charge
   With all five steering switches at 6 µm the source held its current up to 0.3 V at ss, but at tt +25 ps read 8.8 mV against 23 mV and +200 ps read 156 mV against 185 mV (hand runs with a 5 ps step). The upper switch opens at the end of the net pulse while its lower node still joins the held node, and at 6 µm its channel charge (about 3 fC) outweighs the idle charge of that lower node, which goes the other way. The 6 µm switches were not kept.

TVC transfer judged from 5 ps
   tvc_transfer is judged against the source's DC current and the held node's capacitance at 1 MHz, from ±5 ps to ±200 ps in both edge orders. With the bench's 40 ps time step +1 ps read 2.06 mV where a 2 ps step reads 1.53 mV (tt, hand runs), so the sweep deck has a time point every 5 ps from 50 ps before each ref edge to 1.2 ns after it. The sweep took 161 CPU s at tt against about 40 before.

TVC transfer near zero
   Under that judgement the row reads 22.9% at tt, 43.3% at ss and 11.4% at ff (`signoff sim` of the tdc bench at 048a848), so it stays open. The worst point is +5 ps at every corner. At tt the converter reads 0.41 mV at zero input (a static offset of 0.4 ps) and 6.19 and −5.40 mV at ±5 ps against 5.04 mV from I/C, which is about 0.15 fC a pulse to the leading side on top of the offset, and from ±50 ps up it stays within 5.6%. At ff only +5 ps fails (6.73 mV against 6.04 mV, with 0.48 mV at zero input), and every point from ±25 ps up is within 5.7%. At ss the slope is 1.04 mV/ps at ±25 ps and 0.92 mV/ps at ±200 ps against 0.82 mV/ps from I/C. The nodes of the steering path behind the triode NMOS switches follow the held node at low frequency and count in its capacitance, but during a short pulse they follow only in part and later hand their charge to the dump, and the lower node's idle charge and the upper switch's channel charge go to the leading side. At ff with 105 °C and vdd 1.14 V the source runs at 286 µA, the switches drop more and the row reads 48.8% (+5 ps), 34% at ±25 ps and 9.3% at ±200 ps, while the reset rows hold (4.13 ns, 1.15 ns). At ss with −40 °C, vdd 1.26 V and vcml 2.625 V the source deck finds no operating point at the bias cell's ibias_tvc output, the bias cell's fault listed under the crossings in the pending list, so that crossing gave no figure (`signoff sim` runs of the tdc bench at 048a848). The remaining fix is in the steering path itself, for example PMOS switches that act as the source's cascode into the low held node, so that no steering node follows it, with the leading side's switch charge balanced. The cause turned out to be mostly the PFD's complement skew, measured under "Complement skew at the steering pairs" below: upb and dnb fell 28 ps after up and dn rose, so the lagging side's held node drained through its integrating and idle switches for up to 28 ps, a loss that grows with the input up to the skew and then stays. Cross-coupled pairs on the PFD outputs and a balanced load on the flip-flops took the row to 6.1% at tt, 12.0% at ss and 14.9% at ff, and it stays open at ss and ff.

PMOS steering into the held node
   A steering path of PMOS switches into the held node was tried in tvc_side, and the NMOS steering stays. The source's drain node feeds the integrating branch (a switch on off over a switch on onb, into out), the idle branch and the dump branch. Each switch next to a low node is saturated and holds its source node at one level whatever the held node does, so the held node's capacitance at 1 MHz fell from 204.7 to about 164 fF at tt, and the plain tree read 0.06 mV at zero input against 0.41 mV. The forms below were run by hand with the bench's own decks at 0, ±5, ±25 and ±200 ps, on the schematic netlist of 29c8766 with tvc_side replaced, and the table gives the worst error of those points against I·T/C.

   .. list-table::
      :header-rows: 1

      * - Form
        - tt
        - ss
        - ff
      * - PFD levels on the switches, idle and dump branches from the source node, 4 and 6 µm
        - 74.7%
        - not run
        - not run
      * - Two-level tree with the idle switch on the lower node, 8 µm, with the cascode
        - 18.8%
        - not run
        - not run
      * - The same without the cascode
        - 22.3%
        - 13.6%
        - not run
      * - The tree with delayed true levels
        - 33.6%
        - 49.9%
        - 32.6%
      * - Idle branch from the source node, delayed true levels, 8 µm
        - 18.5%
        - 22.2%
        - 16.6%
      * - The same at 4 µm
        - 14.7%
        - 31.4%
        - 13.4%
      * - The same with 12 µm/0.26 µm saturated switches
        - 21.4%
        - 25.2%
        - 20.1%
      * - The same at 8 µm with the cascode kept
        - 18.3%
        - 19.8%
        - 15.7%

   A PMOS switch whose source sits at 0.8 to 0.9 V conducts only once its gate is below about 0.45 V. The PFD's complement outputs lag the true ones by about 25 ps, so with the PFD's levels straight on the switches each pair breaks before it makes, the source node holds the current through the gap, and a pulse under about 25 ps is lost to the dump (−72% at ±5 and ±25 ps at tt). In the two-level tree the node between the levels floats once off rises, and it drains through the idle switch on the lagging side but into the held node on the leading side, which reads up to 22% high at ±200 ps. Taking the idle branch from the source node and driving the switches from onb and offb and their one-gate inversions makes each pair switch before it breaks at the same delay from its PFD edge, and near zero the transfer then comes within 17.5% at tt. Every form still reads 12 to 22% high at ±200 ps. In the ±200 ps cycle at tt the held node rises at 1.41 mV/ps while the source node is steady, against 1.26 mV/ps from I/C, and after the pulse the node between the integrating switches falls by 0.26 V while the held node gains about 9 fC (hand run with the nodes probed). At 4 µm the switches need more of the headroom, and the source gave only 158 µA at ss. With the cascode kept the source gave 174 µA at ss against 190 µA without it. Every form run at all three corners loses to the NMOS steering at ff (11.4%, with 22.9% at tt and 43.3% at ss on the full sweep). The idle-branch form at 8 µm read 24.4% at tt on the full sweep with a fitted gain of 1.49 mV/ps against 1.26 mV/ps from I/C, and its reset ended by 5.02 ns and lasted at least 1.53 ns (`signoff sim` of the tdc bench at b9334d6, schematic, a commit kept apart from the design).

Complement skew at the steering pairs
   The skew hypothesis was tested first, in the tdc bench's own sweep deck at tt with current probes in both tvc_side halves (hand runs on the netlist of 2d44581). At the pulse's start up rose 327.8 ps after ref and upb fell at 355.7 ps, dn and dnb 28.6 ps apart, and at the reset up fell at 824.2 ps and upb rose at 841.6 ps (17 ps). Over the cycle the integrating switch M3 of each side moved −0.82 fC into its held node at zero input. At +5 ps the leading side moved 0.51 fC more than that and the lagging side 0.43 fC less, and at +50 ps 7.67 fC more and 0.28 fC less. The lagging side loses charge because its M3 opens while its idle switch M4 (gate onb, the lagging complement) is still on and its upper switch M1 already off or closing, so its held node drains through M3 and M4 to vss. Its loss grows with the input up to the skew and then stays, which gives the steep transfer near zero and the offset of the lines beyond ±50 ps. The skew is the flip-flop's own: Q_N is one inverter from the master node and Q two, so upb = inv(Q) lags up = inv(Q_N) by a stage.

   Each output pair now has two cross-coupled inv_2, so the leading output pulls its complement across and the pair's edges steepen together. In the same deck the 50% crossings are still 18.6 ps apart at the start and 18.9 ps at the reset, but the lagging side's loss at +5 ps fell from 0.43 to 0.33 fC and the row went from 22.9 to 6.1% at tt. The zero-input reading of 0.34 to 0.41 mV came from the reset nand: qup drives its A input and qdn its B input, whose loads differ, so dnb rose 1.1 ps before upb at the reset. A second nand2 with its inputs swapped and its output unused balances them, and the zero reading fell to 0.16 mV at tt, 0.07 mV at ss and 0.22 mV at ff. The pump's inputs are the same nets, cp_modes holds (pump_dc_mismatch 2.38% at tt) and the spur bench reads −67.6 dBc at tt (`signoff sim` runs at 6156acd).

   With the lagging side's drain cut a second, corner-dependent error shows. At ff the leading side delivers about 0.6 fC less than I·T·C_out/C by +25 ps, which the lagging side's drain used to hide, and the row reads −14% at ±25 ps. At ss the leading side delivers 1.1 fC more by +100 ps, and the row reads +12% at +5 ps and +10.5 to 11.7% at ±100 ps (hand runs with current probes, x2n rows below). Every knob tried moves the three corners the same way, with ss about 20 points above ff near ±25 ps, so no setting of them meets 10% at both. The variants below were run by hand as the bench's sweep deck and source deck on the netlist of 2d44581 with the PFD or tvc_side replaced, and the figure is ivt_error_pct of that sweep. The kept form is the inv_2 pairs with the dummy nand. `signoff sim` of the tdc bench at 6156acd gives 6.11% at tt, 12.03% at ss and 14.92% at ff, with tvc_reset_end 5.09, 6.96 and 3.83 ns, tvc_reset_length at least 1.15 ns and static_phase_error 3.3 to 16.7 ps over the twenty samples at tt (worst sample 20, against 23.3 ps at sample 4 before). At ff with 105 °C and vdd 1.14 V it reads 24.1% (48.8% before), a gain 16 to 19% high up to ±100 ps with the source at 286 µA.

   .. list-table::
      :header-rows: 1

      * - Form
        - tt
        - ss
        - ff
      * - As at 2d44581 (signoff sim)
        - 22.9%
        - 43.3%
        - 11.4%
      * - Transmission gate (0.3 to 1 µm) before the up and dn inverters
        - +50 ps read 6 to 27 mV
        - not run
        - not run
      * - up and upb both from Q_N, a transmission gate against an inv_1
        - +50 ps read 30.7 mV
        - not run
        - not run
      * - Weak cross-coupled inverters, 0.4/0.6 µm
        - 15.3%
        - 31.1%
        - 13.9%
      * - Cross-coupled inv_1
        - 7.3%
        - 17.4%
        - 20.1%
      * - Cross-coupled inv_2
        - 21.6%
        - 18.6%
        - 30.0%
      * - inv_1 pairs and the dummy nand
        - 15.2%
        - 31.6%
        - 7.3%
      * - 1.1/1.7 µm pairs and the dummy nand
        - 10.3%
        - 20.8%
        - 11.8%
      * - inv_2 pairs and the dummy nand (kept)
        - 6.1%
        - 12.0%
        - 14.9%
      * - The kept form with M4 at 2.5 µm
        - 13.4%
        - 6.4%
        - 24.6%
      * - The kept form with M3 at 4 µm
        - 14.9%
        - 18.9%
        - 10.5%
      * - The kept form with a 0.5 µm NMOS on net3 gated by off
        - 20.2%
        - 22.1%
        - 13.1%
      * - inv_1 pairs with M4 at 3 µm
        - 25.4%
        - 13.0%
        - 38.4%
      * - inv_1 pairs with M1 and M3 at 4 µm
        - 10.7%
        - 26.3%
        - 32.1%
      * - inv_1 pairs with a 1.5 µm NMOS on net3 gated by off
        - 49.3%
        - 49.3%
        - 51.3%
      * - inv_2 pairs with that 1.5 µm NMOS
        - 28.2%
        - 23.2%
        - 36.7%

   The transmission gates delayed up by more than the skew, so each pair broke before it made at the start and the held node was shorted through M3 and M4 at the reset, where the Q_N splitter raised upb 47 ps before up fell. The net3 NMOS was meant to cancel M1's channel charge on the leading side at the end of the pulse and overshot. Wider idle switches pull every corner down and wider integrating switches push every corner up. The held node's capacitance falls from 232.5 fF at 1 MHz to 208.6 fF at 1 GHz at ss (204.7 and 191.2 fF at tt, AC of the source deck), and at ss the source node moves 1.61 times the held node through the triode switches, so the ss excess at ±100 ps belongs to the steering path and not to the PFD.

Matched splitters and a held source node
   The crossings of each steering pair were first brought together with a splitter from the flip-flop's Q_N alone, up through a transmission gate (1 µm NMOS and PMOS) and upb through an inverter, each into its inv_4. The table gives the crossing skew at the TVC inputs (upb falling after up rising at the pulse's start, upb rising after up falling at the reset) and the converter's reading at +5 and +50 ps against 5.04 and 50.35 mV from I/C (hand runs of the bench's sweep deck at tt on the netlist of 118c734 with the PFD replaced). On main the start skew is 27 ps at ss and 13.6 ps at ff.

   .. list-table::
      :header-rows: 1

      * - Splitter inverter
        - Start skew
        - Reset skew
        - +5 ps
        - +50 ps
      * - None (main, Q and Q_N with inv_2 pairs)
        - 18.6 ps
        - 18.9 ps
        - 5.34 mV
        - 49.88 mV
      * - inv_1
        - 36.5 ps
        - −4.6 ps
        - 5.37 mV
        - 49.48 mV
      * - inv_2
        - −0.7 ps
        - −36.0 ps
        - 1.85 mV
        - 31.60 mV
      * - 0.9/2.0 µm
        - 5.4 ps
        - −12.6 ps
        - 2.84 mV
        - 39.69 mV
      * - 1.0/2.2 µm
        - 1.5 ps
        - −17.9 ps
        - 2.31 mV
        - 36.58 mV
      * - 0.74/2.5 µm
        - −5.1 ps
        - 2.8 ps
        - 1.81 mV
        - 34.10 mV

   Every splitter that brought the start skew within 5 ps lost a quarter to a third of the transfer at +50 ps, also with both skews under 5 ps. There the lagging side's M3 closes with its idle switch already open, so its channel charge comes from the held node, and with the 0.74/2.5 µm splitter the lagging side gained 0.97 fC at +50 ps where it lost 0.59 fC on main (current probes on M3). With a start skew of one gate delay the idle switch still supplies that charge, and the split of the current during the overlaps at the start and at the end of the pulse nearly cancels at tt. The inv_1 splitter read 27.1% at ss and 10.6% at ff on the full sweep (hand runs), so no splitter was kept.

   The steering nodes were then attacked in tvc_side. A PMOS of 6 µm with its gate on vss (MX) between the source node s and the upper switch M1 is saturated while the side integrates or idles, so s and the 12 µm cascode drain on it no longer follow the held node. The held node's capacitance at 1 MHz fell from 204.7 to 187.8 fF at tt, from 232.5 to 210.9 fF at ss and from 187.9 to 168.8 fF at ff, and the ss excess at ±100 ps went from 11.7 to 5.4%. The source lost headroom and runs at 178.8 µA at ss against 191.3 µA on main. MX alone moved every corner down near zero, and ff read −24% at ±25 ps. A poly resistor between s2 and the idle switch lifts the idle level of s2, which the leading side's M3 passes to the held node at the start. 481 Ω raised the reading at ±25 ps by 27 points at ff, 22 at tt and 11 at ss, and a wider idle switch moves every corner down again. The results are below. Full sweeps are hand runs or `signoff sim` of the tdc bench with the figure ivt_error_pct, and short sweeps (0, ±5, ±25, ±100 and +200 ps) are hand runs of the bench's decks with the worst of those points. All are on the netlist of 118c734 with tvc_side replaced, schematic. Each resistor is an rppd 1.6 µm long, and its value is the tt value of an operating-point run.

   .. list-table::
      :header-rows: 1

      * - Form
        - tt
        - ss
        - ff
      * - Cascode MC at 6 µm in place of 12 µm (full sweep)
        - not run
        - 15.1%
        - 17.3%
      * - MX (full sweep)
        - 8.6%
        - 11.3%
        - 26.0%
      * - MX with M3 at 4 µm (full sweep)
        - not run
        - not run
        - 19.7%
      * - MX and 481 Ω in the idle branch (full sweep)
        - 26.4%
        - 19.4%
        - 21.6%
      * - MX and 240 Ω (short sweep)
        - not run
        - 16.8%
        - 9.4%
      * - MX, M4 at 3 µm and 481 Ω (short sweep)
        - not run
        - 10.9%
        - 7.6%
      * - MX, M4 at 4 µm and 481 Ω (short sweep)
        - not run
        - 6.0%
        - 12.8%
      * - MX, M4 at 4 µm and 600 Ω (short sweep)
        - 12.3%
        - 8.9%
        - 6.4%
      * - MX, M4 at 5 µm and 640 Ω (short sweep)
        - 10.8%
        - 7.4%
        - 5.8%
      * - The same with MX at 3, 4 and 10 µm (short sweep)
        - 10.2, 10.5 and 13.3%
        - not run
        - not run
      * - MX, M4 at 6 µm and 684 Ω (short sweep)
        - 11.1%
        - 7.2%
        - 5.0%
      * - MX at 4 µm, M4 at 6 µm and 684 Ω (short sweep)
        - 10.6%
        - not run
        - not run
      * - MX at 4 µm, M4 at 6 µm and 640 Ω (short sweep)
        - 7.7%
        - not run
        - 13.8%
      * - MX at 4 µm, M4 at 6 µm and 600 Ω (short sweep)
        - 5.2%
        - not run
        - 17.1%
      * - MX, M4 at 6 µm and 657 Ω (signoff sim)
        - 11.40%
        - 7.66%
        - 7.83%
      * - MX, M4 at 6 µm and 640 Ω (full sweep)
        - 10.24%
        - not run
        - 9.39%
      * - MX, M4 at 6 µm and 630 Ω (full sweep)
        - 9.68%
        - not run
        - 10.14%

   The 657 Ω form (rppd 0.73 by 1.6 µm) met the row at ss and ff but read 11.4% at +5 ps at tt, where main reads 6.1%, and tt and ff cross at about 10% near 635 Ω. Its zero-input reading was 0.237 mV at tt (0.164 mV on main), 4.5% of the +5 ps step, and it raised +5 ps at tt and lowered −5 ps at ff. At zero input up and dn crossed together, but dnb fell 0.22 to 0.33 ps after upb. qdn drives the reset nand's B input and the dummy nand's A input, and the reset nand's output carries the reset delay while the dummy's output was open, so the two nands coupled different Miller charge back into qup and qdn. A dlygate4sd1 now loads the dummy nand's output like the reset delay loads the real one, upb and dnb fall within 0.1 ps, and the zero-input reading is 0.012 mV at tt (hand run).

   The best form is MX at 6 µm, the idle switch M4 at 6 µm with the 657 Ω resistor, and the loaded dummy nand. The table gives `signoff sim` of the tdc bench on the schematic at 8db11ef (circuit of this form).

   .. list-table::
      :header-rows: 1

      * - Corner
        - tvc_transfer
        - Worst point
        - Zero input
        - tvc_reset_end
        - tvc_reset_length
        - Fitted gain
      * - tt
        - 4.66%
        - +5 ps
        - 0.012 mV
        - 5.16 ns
        - 1.53 ns
        - 1.067 mV/ps
      * - ss
        - 4.01%
        - +200 ps
        - −0.070 mV
        - 6.88 ns
        - 2.02 ns
        - 0.856 mV/ps
      * - ff
        - 7.81%
        - −25 ps, duty 0.55
        - 0.100 mV
        - 3.86 ns
        - 1.15 ns
        - 1.316 mV/ps
      * - ff, 105 °C, vdd 1.14 V, vcml 2.375 V
        - 17.09%
        - −5 ps
        - −0.093 mV
        - 4.14 ns
        - 1.15 ns
        - 1.426 mV/ps

   static_phase_error reads 3.3 to 16.7 ps over the twenty mismatch samples at tt (worst sample 11), and the spur bench reads −74.7 dBc at tt (`signoff sim` runs at 8db11ef).

   At ff with 105 °C and vdd 1.14 V the source runs at 272 µA and the converter reads 11 to 17% high from ±5 to ±100 ps (24.1% on main), so that crossing stays open. MX costs the source headroom, and at ss it delivers 178.8 µA against 191.3 µA on main, which lowers the ss gain from 0.892 to 0.856 mV/ps. The resistor sets the balance between ss and ff steeply, and 630 and 640 Ω moved ff by 0.75 points and tt by 0.56 points in the full sweeps without the loaded dummy nand.

   At the passive crossings the held-source form reads 5.83% at ss MOS with bcs passives and 25.58% at ff MOS with wcs passives (`signoff sim` of the tdc bench in the crossings configuration at ce24848, schematic), against 23.2% and 13.4% before it. The idle resistor that balances ss against ff near zero takes its wcs value there, so the balance it sets depends on the passives' corner as well as the MOS corner. That crossing stays in signoff/pending.

   The held-source form is not in the product. In the clean-clone sign-off run of f158bb5, which held it, the loop bench locked at tt and ss, but at ff its first whole-loop deck (band 6, DAC 189) went through gmin stepping to an operating point in which the divider never counted, and the bench stopped with no fb edge after the divider reset. The same deck with the earlier TVC and PFD put back (hand run of that run's deck, bias start-up of 7d6e129) gave the ring its 3.5 GHz and fb its edges. The whole-loop decks still depend on their bias nodesets and on the solver's path (bench-nodesets), so the form waits until those decks find their operating point without them. The product keeps the cross-coupled pairs and the balanced reset nand of the previous section, with the figures given there.

Held stage voltages at ss and ff
   The loop bench's own ring decks set .ic on outp and outn, and found no operating point in band 11 at ss and band 10 at ff. Every deck with the transistor ring now starts from its balanced operating point with a 300 µA kick on outp for 70 ps, and only the divide-by-2 latch states are set. In band 11 at ss SPARSE and KLU then gave the same 2.7245 GHz in 37 and 28 CPU s (hand runs of the bench's deck). KLU still found no operating point in band 13 with DAC 1023 at ss until the ring bench's bias nodesets were added, and none in band 12 with DAC 1023 even with them, where SPARSE did. Every deck carries the nodesets and runs on KLU, and a deck whose operating point fails on KLU runs again on SPARSE. On the whole loop up to 30 ns at tt, KLU took 319 CPU s and SPARSE 391 s.

Whole-loop operating point after the arb keeper
   With the TVC's arb keeper in place, the loop bench's alignment deck at ss (band 13, DAC 790) found no operating point on KLU or on SPARSE, and stopped at the ring's first HBT once gmin and source stepping had failed. The same deck with the earlier TVC netlist converged through dynamic gmin stepping, and so did a copy with only two device lines of that netlist reordered, while the TVC with MS1 and MS2 swapped failed like the keeper (hand runs of the deck from the bench's ss run at ec35dc9). The DC state of one cell moves the stepping path of the whole loop. With gmin stepping first (noopiter) on SPARSE the deck converged with either form, so a KLU deck that also fails on SPARSE now runs once more that way. The loop then locked at tt, ss and ff with model_agreement 6.4, 10.51 and 7.94% (`signoff sim` of the loop bench at 2dca268 for tt and ss, at ec35dc9 for ff, schematic), and only the ss alignment deck took the new fallback.

Stuck SAR passed the lock verdict
   The verdict judged a correction's sign only beyond 25 ps and took a first error within 25 ps as a move toward it, so a copy with the SAR's code tied to 1001 printed settling_locked = 1 at tt. The bench now measures its own corner's TDC transfer (a short PFD, TVC and SAR run at ±60, ±120 and ±180 ps), and the SAR code of every cycle beyond 50 ps must lie within ±1 of the code that transfer predicts. A straight line through saturated probes read the ff slope low, so codes 0 and 15 are left out of the fit.

First conversion after a stopped reference
   The first cycle of every loop run read code 7 for +100 ps at tt and at ss, and the next cycle read 12 and 11 as the transfer predicts (`signoff sim` at tt and ss). The TVC's window opens at the end of the previous cycle's reset and its nodes are held in reset while no window is open, so the first cycle after a stopped reference integrates nothing, as intended. The verdict judges that cycle against a zero input.

Transistor run drifting from the phase-domain fit
   The phase-domain ring took its frequency from the parked loop (pump off) and its DAC gain from the ring alone, and the transistor run drifted by 2.26 ps a cycle. It is now fitted to an alignment run of the whole transistor loop with the pump on and ref held low up to the first fb edge, which gives the loop's own frequency and vfine at the fit code, and the first such run also drives one ref edge after the fb edge for the driver delay. The parked run is gone.

Slow fb edge clocked the PFD late
   With the −100 ps ref step, the transistor run's SAR read about one code more than the phase-domain run for the same error at tt (code 5 against 3 at −88 ps). The counter's fb came from the terminal-count inverter (2 and 1 µm) that also drives the three load muxes, and rose in 62.6 ps from 20 to 80% at tt and 85 ps at ss, against 20 ps for ref and for the phase-domain fb. A slow edge clocks the PFD's kit flip-flop late: in a TDC deck with fb slowed to a 119 ps rise, the TVC read about 50 mV more than the fast-edge deck for the same crossings at vdd/2 (hand run at tt). With the phase-domain fb given the same slow rise, the two runs agreed within 2 ps at tt, and the settling run at ss held the error near −50 ps, where the converter read zero (`signoff sim` runs). fb now leaves the counter through an inv_1 and inv_4 pair, and rises in 28, 38 and 21 ps at tt, ss and ff. The phase-domain fb takes the rise time that the alignment run measures.

Stepped runs started at the mean error
   The transistor and phase-domain step runs started at the mean error of the settling run's last 20 cycles, 16 ps at tt, while its last cycles ran at 13.4 ps and falling, so both runs relaxed toward it by 0.9 to 1.7 ps a cycle before the step. They now start at the error that the settling run would give next, its last error plus its slope over the last five cycles.

Slow settling tail at ss
   The integral zero at fc/5 has a time constant of 400 ns, 50 reference cycles, and near lock the SAR reads code 7 or 8 (or 6 and 9 a little further out), which moves the accumulator by only 1 or 3 times the gain a cycle, about one DAC LSB in 47 cycles at ss. From +100 ps the settling run at ss overshot to −40 ps when the accumulator carried one LSB on the way in, and crept back only to −31 ps at cycle 50 and −27 ps at cycle 70. At tt and ff the error stayed inside ±25 ps from cycles 18 and 30 (`signoff sim` runs with 70 cycles, the buffered fb). The first runs, with the slow fb, had put ff's entry at cycle 45. Seventy cycles do not bring ss into lock and cost 230 CPU s more, so the settling run has 50. lock_corners stays open at ss until the integral path's step near lock grows (a linear step near zero or a finer TDC LSB) or the overshoot shrinks.

Lock under the new verdict, the attempts
   Each attempt was a `signoff sim` run of the loop bench at tt, ss and ff on the schematic.

   #. Phase-domain fb with a 20 ps edge, start at the mean of the settling run's last 20 errors. tt: the transistor run drifted −1.69 ps a cycle before the step, and at the step read code 5 where the phase-domain run read 3. ss: the transistor run jumped 8.4 ps in its first cycle and drifted 3.9 ps a cycle. Not locked at either.
   #. Phase-domain fb with the transistor divider's measured rise time. tt: the two runs agreed within 2.3 ps and on every code but the last, with drifts of −1.45 (transistor) and −1.94 ps a cycle (phase domain). ss: the settling run held the error near −50 ps, where the converter read zero. Not locked.
   #. fb buffered in the counter (inv_1 and inv_4), start at the settling run's next error, 70 settling cycles. tt: settling locked, the transistor run followed the step within 1.6 ps and on every code, every fb period held 28 ring cycles, 12.887 mW, but it drifted −0.87 ps a cycle before the step (phase domain −1.21). ss: the settling run overshot to −40 ps and stood at −27.3 ps after 70 cycles, and the transistor run jumped 9.3 ps in its first cycle. ff: locked, drifting −0.29 ps a cycle, 14.04 mW.

   The clean-clone sign-off run, with 50 settling cycles, stopped the settling run at another point of its wander and gave a drift of −1.66 ps a cycle at tt (phase domain −2.41), the same miss at ss, and lock at ff (−0.35 ps a cycle).

   The drift of a fresh start came from the DAC's LSB, which moves the phase by 1.8 ps a cycle at tt without the fraction's delta-sigma, and from the start state of the stepped runs.

   #. Delta-sigma of the fraction with the DAC filter, a fraction preset for the stepped runs, the held code's frequency read from the transistor run (tt only). Settling from 101.6 to −0.3 ps, and the transistor run drifted 0.21 ps a cycle before the step (phase domain −0.04), followed the step within 3.9 ps and on every code within ±1, and locked. Its first fb edge came 5.35 ps from the prediction, which counted the ring's phase from the release, so it ran twice (2,928 CPU s).
   #. DAC preset with the pump's offset in lock, first fb edge predicted from the start of the run, 50 settling cycles. Every settling run locked (tt to −8.4 ps, ss overshooting to −18 ps, ff to −9.8 ps). tt drifted 0.65 ps a cycle before the step (phase domain 0.32), from the DAC filter's start. ss jumped 11 ps in the first cycle and drifted 6.86 ps a cycle. Not locked.
   #. DAC filter started at the fraction, 40 settling cycles. tt drifted −0.67 ps a cycle (phase domain −0.90), ss 5.80 and ff −0.60, each mostly in the first cycle, from the pump's offset building up and, at ss, the divider's early first fb edge. Not locked. The loop bench took 1,765, 1,829 and 2,133 CPU s.

   #. Warm-up cycle, and the code check on an odd cubic through the probes (clean-clone sign-off run of f63c7fb). tt locked: the transistor run held −8.35 to −8.21 ps before the step (0.07 ps a cycle) and followed the phase-domain run within 4.1 ps. ss: the settling run locked at −18.2 ps, and the transistor run started 7 ps above the phase-domain run, from the divider's early first fb edge, and rose 0.90 ps a cycle. ff: the settling run locked at −9.5 ps, but the transistor run rose 1.75 ps a cycle while the phase-domain run held (0.13), and after the step it decayed faster, 15.9 ps apart at the tenth cycle. cycles_correct was 1 at every corner.

   #. The measurement counter's idle ripple bits out of the loop decks, the divider released at 2 ns, 36 settling cycles at a 40 ps step (`signoff sim` runs, old c2c). tt locked: 0.03 ps a cycle before the step, 1,328 CPU s. ff: the transistor run rose 1.87 ps a cycle while the phase-domain run held (−0.05), 1,611 CPU s. Not locked at ff.
   #. The c2c's bias pass gates 0.25 µm long. ss: the transistor run followed the phase-domain run within 3.1 ps on every code, but drifted 0.53 ps a cycle against 0.5 (1,353 CPU s). tt locked: 0.19 ps a cycle, 1,322 CPU s. Not locked at ss.
   #. The ring's bias line started settled. ss locked: 0.28 ps a cycle, within 3.8 ps of the phase-domain run, 1,306 CPU s. ff: 0.002 ps a cycle and within 3.4 ps, but one SAR code off the four-probe cubic, so locked 0 (1,696 CPU s). tt: both runs drifted −0.60 ps a cycle after the hand-over, so locked 0 (1,383 CPU s).
   #. Two warm-up cycles, thirteen TDC probes, the band search's jump. tt locked: 0.001 ps a cycle (1,768 CPU s). ss locked: 0.041 ps a cycle (1,659 CPU s). ff: no code error, but the transistor run rose 0.78 ps a cycle against 0.15 in the phase-domain run, from the DAC filter node's start-up step, so locked 0 (2,112 CPU s). The CPU times of this round ran 15 to 40% above the round before for the same decks (the ring runs at tt took 15 to 21 s against 12 to 16 s), with the three loop runs alone on the machine.
   #. The DAC filter node started below its level by the start-up step, in the stepped runs and the alignment run (clean-clone sign-off run of e44b1ce). Locked at every corner: the transistor runs drifted −0.16, −0.12 and 0.25 ps a cycle before the step at tt, ss and ff, followed the phase-domain runs within 4.4, 5.0 and 2.7 ps, and every fb period held 28 ring cycles.

Reference step lost in the deck
   The loop deck's time step took the name of the ref step, so every deck drove ref with its own time step (20 ps in the phase domain) from the fourth cycle on, and the transistor run never saw its step. A unit test of the deck's ref source found it. The time step has its own name.

Limit cycle of the truncated accumulator
   Without the fraction the DAC holds an integer code, so no code gives zero drift and the loop wanders between the static errors of two neighbouring codes: at tt the settling run crept from 12 to 9 ps at DAC 152 for 15 cycles and then fell 1.6 ps a cycle once the code carried to 153, and every stepped run started on such a slope (−1.66 ps a cycle in the sign-off run). The logic now adds the fraction's carry to the DAC code through a first-order delta-sigma, registered with the accumulator at each ref edge and cleared at the preset, and the preset takes eight bits of fraction, so the stepped runs start at the settled accumulator and not half an LSB away. The loop bench judges every DAC code against the accumulated SAR codes with the same delta-sigma.

Delta-sigma dither on the ring
   A carry at 125 MHz moves the phase by up to one DAC LSB (1.8 ps at tt) in a sawtooth whose pattern follows the fraction. Fitted over three cycles, as the verdict does before the step, that sawtooth alone reads up to half an LSB a cycle (0.9 ps at tt), and it would also be a fractional spur near −34 dBc. The ring's DAC mirror gates now sit behind a 26.5 kΩ rppd with a 1 pF MIM capacitor, 31 ns with the gates or four reference periods, which averages the carries. Its pole at 5 MHz lags the integral path only, whose zero sits at a fifth of the crossover. The phase-domain ring carries the same lag.

First fb edge predicted from the release
   The transistor run's first ref edge was first placed from the alignment run at the ring's DAC code, with the ring's phase counted from the divider's release as in the phase-domain ring. The transistor ring runs from the start of the deck, so at the settled code seven codes up its first fb edge came 5.35 ps before the prediction (`signoff sim` at tt). The prediction now counts the transistor ring's phase from the start of the run, and a transistor run whose first fb edge still lands over 2 ps from it runs again from the measured edge, which also covers a divide-by-2 that settles in the other phase. This run replaces the second alignment run at the settled code, and its own first fb edge gives the frequency gap to the fit.

DAC preset without the pump's offset in lock
   The DAC preset came from the loop's frequency with ref held low, where vfine sits at vfine_ref. In lock the PFD fires both pump halves for its reset time each cycle, and the mean of vfine less vfine_ref is −0.61 mV at tt, +0.68 mV at ss and −0.92 mV at ff (the bench's pump offset deck run by hand at the loop's trims). That is 1.7, −1.8 and 2.8 DAC LSB, and the settling runs ended 1.6 LSB above the preset at tt, about 2.5 below at ss and 2.5 above at ff. The integral path took that step on top of the phase step, so at ss the run overshot to −36 ps and stayed there, where the SAR reads 6 and 7 and the accumulator moves by 0.02 to 0.06 LSB a cycle, and at ff the error was still 34 ps at cycle 31 (`signoff sim` runs at ss and ff). The bench now runs the PFD and pump alone for six cycles at the error where the SAR code crosses 7.5, and the preset includes that offset times the fine gain.

First fb edge after the release leads at ss
   At ss the transistor run's first fb period was 8,010.97 ps against 8,001.40 ps in the phase-domain run from the same start, and its error jumped from −17.87 to −6.90 ps in that one cycle (`signoff sim` at ss). The ring ran at 3.4988 GHz up to the first ref edge, which accounts for 1 ps of it. The rest is in the divider: fb followed the last ring edge by 25.1 ps at its first edge after the release and by 34.0 to 35.8 ps at every later edge, so the first edge leads the train by about 10 ps at ss and by 0.8 ps at tt. The alignment run sees only that first edge, so the transistor run starts about 10 ps above the phase-domain run's state at ss.

   The cause is the divider's c2c, not the counter. In hand runs of the ring, DAC, bias and whole divider at ss, with the divider released at 2 ns and its internal nodes saved, the divide-by-2 followed the ring by a steady 174.45 ps, while the c2c's delay from the divide-by-2 to the CMOS half-rate clock rose from 219 to 229 ps between 7 and 16 ns and was still rising. Its two ac-coupled inverter stages are held at their trip points through pass gates 0.15 µm wide and 1 µm long, and at ss, hot and at the low supply, those gates are weak enough that the coupling nodes settle with a time constant of about 5.6 ns. The pass gates are now 0.25 µm long. The bias then settles by 9 ns and the c2c's delay holds within 0.2 ps from there: 203 ps at ss, 137.8 ps at tt (where the old gates still drifted 2.3 ps over 7 ns) and 91.5 ps at ff (hand runs, schematic). By the length ratio the shorter gates have about a quarter of the resistance, so each coupling stage's high-pass corner rises about fourfold (an estimate, not a run) and stays far below the 1.75 GHz half-rate clock.

Ring bias line recovering from the start-up at ff
   With the c2c mended, the transistor run at ff still rose 1.87 ps a cycle before the step while the phase-domain run held (`signoff sim` at ff), although its frequency gap to the fit at the held code was 0.09 MHz. A run of the transistor run's first four cycles with the ring's bias nodes saved showed the ring slowing by 4.7 MHz from before the first ref edge to the fourth cycle, about 1.3 MHz more than the drop of vfine and the DAC filter's decay account for, and the ring alone did the same: 3.49595 GHz from 2 to 8 ns and 3.49455 GHz from 56 to 60 ns (hand runs at band 6, DAC 189). The ring's start-up puts charge on its bias line (the ring's ibias diode and its 30 µm MIM), which jumps 0.29 mV above its operating point within 0.5 ns and recovers with a time constant of about 11 ns at ff, and the tail currents follow. The same run with the HBTs' self-heating off drifted alike, so it is not thermal. At tt and ss the step is 0.13 and 0.11 mV with time constants of 17 and 21 ns. The step is fitted from the slowly recovering part of each ring run (1.5 ns to its end), and the whole-loop decks start the bias line that much below its operating point, so that the start-up brings it to its settled level. Started so, the ring alone at ff held 3.4947 to 3.4946 GHz from 2 to 30 ns (hand run). The DAC mirror's voltage for the filter's start is now read at the operating point too, which is within 7 µV of its settled level at ff, where the end of a ring run read 57 µV (0.2 LSB) high.

   With the bias line settled and two warm-up cycles, the transistor run at ff still rose 0.78 ps a cycle before the step, against 0.15 in the phase-domain run (`signoff sim` at ff). The first six cycles of that run with the ring's nodes saved showed the bias line flat within 0.02 mV, and the DAC filter node (the mirror gates behind the 26.5 kΩ rppd and 1 pF MIM) 0.13 mV above its initial condition before the first ref edge and falling from there. The ring's start-up kicks that node as well: at ff it jumps 182 µV (0.7 LSB) within 1 ns and recovers with a time constant of about 40 ns, at tt 97 µV (ring runs of 12 ns at the loop's code, by hand). The ring run at the loop's code now gives that step too (188 µV at ff and 99 µV at tt from a 4.6 ns run, 189 and 100 µV from 12 ns), and the filter node's initial condition is lower by it.

   The alignment run first kept its filter node at the operating point, so it took the kick that the stepped runs no longer took and read the ring fast: at ss the frequency gap to the fit came out at −0.153 MHz, over a quarter LSB, and the fit and all three runs started again, and at tt the transistor run's first fb edge landed 2.15 ps after its prediction and the run started again (`signoff sim` runs, stopped there). The alignment run now starts its filter node the same way.

Hand-over from the settling run over two cycles
   With the ring's bias line started settled, the transistor run at tt drifted −0.60 ps a cycle before the step and the phase-domain run from the same start −0.59 (`signoff sim` at tt): after the warm-up cycle (−12.19 and −12.88 ps) the two runs went −14.79, −15.75, −15.98 and −14.23, −15.56, −15.40 ps. Both runs restart the pump's offset, the TVC's first conversion from reset and the delta-sigma from a cleared residue, and at tt that transient lasts two cycles. The phase-domain deck of that run, run by hand with a second warm-up cycle, gave −12.88 and −14.23 ps in its warm-up cycles and then −15.56, −15.40 and −15.15 ps (+0.20 ps a cycle). Each stepped run now opens with two warm-up cycles, and the ten judged cycles follow.

SAR code check at ff on four probes
   At ff the transistor run read code 3 at −111.64 ps, where the odd cubic through the corner's four unsaturated probes (±60 and ±120 ps) predicted 1.24, so it counted a code error and locked was 0, although the run followed the phase-domain run within 3.4 ps and that run read 2 at −110.78 ps (`signoff sim` at ff). Four probes, each read to a whole code, pin the cubic to about half a code. The same PFD, TVC and SAR at ff with probes every 30 ps from −180 to +180 ps read code 2 at −120 ps where the seven-probe run had read 1, and the cubic through the eleven unsaturated probes predicts 2.08 at −111.64 ps (hand run). The loop bench's TDC transfer now has those thirteen probes, and the tolerance stays ±1 code.

Phase-domain ring overflowed pow()
   The phase-domain step run at ss stopped on "out of range for pow" after 96 CPU s and ran again with gmin stepping first (`signoff sim` at ss), and a run at ff repeated its phase-domain step run after 24 CPU s, with a message that was not kept. The band node is clamped to 0 to 15 where it is made, but a Newton iterate of that node can still leave the range, and the frequency took pow() of it. The frequency expression now clamps the band again inside pow(). The phase-domain step run at ff still stopped in its first attempt in the clean-clone sign-off run of e44b1ce (ngspice exit 1 after 33 CPU s), and its rerun with gmin stepping first passed. That run's log is overwritten by the rerun, so the cause is not found yet, and the first attempt's time counts in the bench's CPU time.

DAC filter started at the integer code
   The stepped runs hold the settled code's integer part until their first ref edge, where the delta-sigma starts, so the ring's DAC filter started at the integer code and rose to the settled fraction over four reference periods. At tt with the fraction at 0.75 the ring ran up to 0.75 LSB slow in the first cycles, and the error rose by 0.65 ps a cycle before the step (`signoff sim` at tt). The filter node now starts from an .ic (vdnf on the transistor ring, interpolated between the mirror voltages of two ring runs 32 codes apart, and the DAC current on the phase-domain ring) set so that it decays to the fraction at the first ref edge, and the first fb edge and the frequency gap allow for the excess phase that start gives.

Pump offset built in the first cycle
   With the filter started right, the stepped runs still moved in their first cycle and then held: at tt the transistor run went −7.29, −8.35 and −8.62 ps and the phase-domain run −7.18, −8.75 and −8.98 ps, and at ff both fell 2.4 to 2.6 ps in the first cycle (`signoff sim` runs). vfine starts at vfine_ref, and the pump's mean offset in lock (−0.61 mV at tt, −0.92 mV at ff) builds only with the first PFD pulses, so the ring runs fast for about one ripple time constant. Each stepped run now opens with a warm-up cycle that is not judged, and the three cycles before the step and the seven after it follow.

Straight-line transfer read the SAR low
   With the warm-up cycle the transistor run at tt drifted 0.07 ps a cycle before the step, but the settling run failed its code check: at 77.2 ps the SAR read 12, where the straight line through the corner's probes (3.83 codes per 100 ps) predicts 10.46 (first clean-clone run of this change). The TVC's gain falls toward full scale, so the probes at ±60 and ±120 ps (codes 10, 5, 12 and 3) put the line below the converter between them. The code check now takes an odd cubic fitted to the same probes, which predicts 10.64 there, with the tolerance unchanged at ±1 code. On the runs at hand (this change's clean-clone run, the `signoff sim` runs before it and the previous sign-off run) the cubic flags no cycle that the line passed, and its unit test catches a converter with its codes swapped in both orders.

Chain deck at ss with the DAC mirror filter
   The ring's new filter node left the chain deck without an operating point at ss (every stepping method failed at the ring's first HBT), while tt and ff converged. The chain deck now carries the bias nodesets of the ring bench, and its operating point converged at ss in a hand run.

Held logic outputs on bridges
   Logic outputs that do not move in a run were taken straight from their dac_bridge, without the kit buffers, to save about 4% of the transistor decks' devices. At ss and ff the settling run's operating point then fell to source stepping, where the bridges kept their levels while vdd was scaled down, and the phase-domain ring's band, normalised to vdd, overflowed its pow(). The kit buffers are back on every logic output.

Bench
-----

Chain bench lost the kit cells of its own deck
   The chain deck places a kit buffer on each logic input and a kit flip-flop as the fb load, and took both from the counter's netlist. The lean counter uses neither, so ngspice stopped on an unknown subcircuit. The bench now includes the kit library when the netlist lacks them, and ngspice ignores the second definition of the kit cells that the netlist already holds.

Pump and bias benches missed a kit cell
   The pump and bias benches included the kit's standard cells only when the netlist lacked sg13g2_inv_1, but their decks also use sg13g2_buf_1 and sg13g2_buf_2, which the listed cells do not carry. Under signoff every deck stopped on an unknown subcircuit. The benches now include the standard cells unless all three are present.

Chain bench ran on stand-ins when a cell was missing
   While the ring and bias were still being designed, the chain bench fell back to a 4.5 GHz sinusoid and ideal 20 µA sources when their netlists were absent, and still printed count_errors. A figure from that fallback would have judged the divider on a stimulus the ring never gives. The bench now fails when the ring, DAC, bias or any divider cell is missing. The deck for the full netlist is unchanged (compared with the deck of the sign-off run at tt).

Power-up bench lost its header under a capitalised run folder
   The stress reader that lists every 1.2 V MOS of the power-up deck lowercased the whole deck text before flattening it, include paths too. signoff's run folders for the first clean-clone run of that change were all lower case, so it passed there, and the second clean-clone run, in a folder whose name held capitals, found no header and printed neither bias_start nor lv_stress (SIGNOFF FAIL at 8edfaf0). The reader now lowercases only device and model names and keeps each include path as written, and a test flattens a deck whose include sits in a folder with capitals (commit 2d44581, passed in the landing CI run of that commit).

Run time
--------

Loop bench run time, idle counter bits and shorter phase-domain runs
   The loop bench took 1,913, 1,997 and 2,378 CPU s at tt, ss and ff in the clean-clone sign-off run of f63c7fb, against 25 minutes planned. Three cuts kept the judged cycles: the loop decks leave out the measurement counter's twelve ripple bits (168 MOS), which their gated clock holds still while meas_en is low, which cut the alignment deck at ff from 170 to 142 CPU s in a hand run; the divider is released at 2 ns instead of 4, since the ring settles its amplitude within 0.7 ns; and the settling run has 36 cycles with a 40 ps time step instead of 40 with 20 ps, which moved the phase-domain step response by at most 1.6 ps in a hand run at ff. The band search skips bands once it has a band step. Doubling the whole-loop decks' time step gave 13% less CPU time but moved the ring frequency by 0.25% (hand runs), and a looser reltol or abstol saved under 15%, so neither was kept. The first round with these cuts took 1,328 CPU s at tt and 1,611 s at ff (`signoff sim` runs). The second warm-up cycle and the thirteen TDC probes then added about 100 s, and in the clean-clone sign-off run of e44b1ce the bench took 1,607, 1,538 and 1,958 CPU s. The same decks took 15 to 40% more CPU time from one round of `signoff sim` runs to the next on this machine, so the figures carry that spread. The whole-loop cycles (983 s of the 1,958 at ff) are judged and stay, so the next cut is in the devices of a whole-loop deck (about 7 CPU s per simulated ns at tt), for example the PFD's two kit flip-flops and delay cell and the pump's kit logic; loop-run-time stays open.

Ring bench run time
   The ring bench took 1,046, 996 and 1,328 CPU s at tt, ss and ff in the clean-clone sign-off run, in 45 ngspice runs. Each of its 39 band, code, vfine and vcml runs settled 8 cycles after a kick and counted 12, and the DAC transfer (dac) held every code for 40 ns. Now only b15_d512 is kicked, and it settles 20 cycles. Every other run starts from the stage voltages (outputs and tails) of an earlier run at a falling zero crossing of outp - outn, at the same code one band up, or from b15_d512 and its neighbours for the top band's codes and offsets. It settles 2 cycles, counts 6 and stops once they are in, with its length planned from the band-to-band ratio already found. The runs at code 0 and the vfine runs seed their operating point from earlier runs at the same code and in the same band (at code 0, the run one band up and the run at code 1023), which avoids gmin stepping at tt and ff. At ss the seeded operating point still ends in gmin stepping and costs more than none, so the bench stops seeding after the first run that does. The DAC transfer is a DC sweep of every code, powerup_b0 and powerup_b15 stop 4 cycles after the ramp, and switch_b0_b15 and switch_b7_b8 start from their band's own run and step after 2 cycles. The time step of every transient is unchanged. The bench takes 517 to 627 CPU s at tt, 645 to 671 s at ss and 652 s at ff, against 1,166 s for the old bench at tt (`signoff sim` runs on the same shared machine, schematic).

Kick settling read the ring fast
   After a kick the tail nodes drift for some 20 cycles at tt and for over 100 cycles at ff and −40 °C, so the old 8-cycle settle read the frequencies up to 2e-4 high at tt and 7e-4 at ff. band14_low_ghz read 4.0855 GHz at tt and 5.0679 GHz at ff, against 4.0847 and 5.0645 GHz over cycles 100 to 150 of a long kicked run (hand runs with the bench's time step). Started from a waveform, the bench gives 4.0847 and 5.0644 GHz, and a 6-cycle count differs from a 12-cycle one by under 3e-5. The same drift read power_mw 0.17 % high at tt and 0.6 % at ff. At ff the settled figures raise overlap_pct from 10.005 to 10.059 % and kfine_ghz_per_v from 2.144 to 2.150.

Held operating point left the pairs at unequal temperatures
   With the stage voltages held for the operating point, one transistor of a pair runs hot and the other cold, and the thermal nodes take tens of ns to even out. vce_max_v and vbc_max_v therefore read up to 1 and 2 mV higher than after a kick (0.943 and 0.257 V at tt). Each pair set to its mean temperature, scaled by the ring's power from run to run, gave the old headroom figures but read the frequencies 3e-4 low at tt, so it was not kept.

Held operating point failed at ff
   With vcml 50 mV low at ff and −40 °C, the operating point with any held stage voltages failed in every stepping method, while the kicked deck converged. The bench then runs the kicked deck for one step (vcml_down_op) and seeds the held operating point from its balanced one, which converges in 45 iterations. A state taken a quarter period before a crossing failed at tt as well (b15_d256, hand run), so states are taken at the falling crossing.

Transient op counted as a higher mode
   With ff MOS, wcs passives and HBT, −40 °C and the high supplies (corner ff_passive_wcs), the ring bench counted b9_d1023 at about 133 ps, some 7.5 GHz (`signoff sim` at 75c3cb5), and at 2d44581 it stopped on b10_d1023, whose periods read 127, 127, 130, 249, 284 and 281 ps. That run starts from the stage voltages of b11_d1023. Its operating point with those voltages held failed (a NaN in an HBT's self-heating, then gmin and source stepping), and ngspice's transient op then solved it without the .ic, so the ring started at its balanced point with no kick. Its first crossings were numerical noise under 1 mV growing at about 130 ps, and the fixed 2-cycle settle counted them.

   The three-stage ring keeps no higher mode. Hand runs of the bench's deck at b10_d1023 at that corner all end in the same fundamental: from the bench's kick at 280.7 ps from the second cycle, from kicks of 1.2 mA for 50 ps that pull outp, o1n and o2p down together, so that every stage starts against its input with about 0.35 V, at 280.8 ps after one cycle of 184 ps, and from a 20 ns ramp of both supplies, after which the bias cell starts about 170 ns later and the ring grows in the fundamental to 382 mV of swing at 400 ns (281 to 288 ps at an 8 ps step). No change was made to the ring.

   The bench now treats a held start that falls back to the transient op as a failed start and seeds it from the balanced point, as for vcml_down at ff, and fails if that start is lost too. It counts from the first crossing after the settle at which six cycles in a row each hold at least half the run's largest swing and last within 1% of the cycle before, and it lengthens a run that holds no such window. At ff_passive_wcs the held starts of b10_d1023 and b9_d1023 fell back to the transient op and that of b8_d1023 stopped ngspice, all three ran from the seeded start, and the bench read 1.0185 to 4.2000 GHz with 9.187% overlap, monotonic, in 467 CPU s (`signoff sim` of the crossings configuration at c0a16c5, schematic). At tt, ss and ff the bench still reads the range and overlap of the sign-off run of 7f7e3b5: 1.0201 to 4.8964 GHz with 10.826% at tt, 0.7685 to 3.8784 GHz with 10.040% at ss and 1.4110 to 5.9332 GHz with 10.064% at ff, monotonic at ss and ff, in 377 and 458 CPU s at ss and ff (`signoff sim` runs at f82f867 without mismatch samples, schematic, the tt run's other figures not kept).

Code and band steps settle too slowly to share a run
   After every DAC bit stepped from 0 to 1 at band 7, the frequency was still about 1e-3 low 28 cycles later (hand run, tt), and the DAC transfer showed tails of tens of ns after the MSB step. Band steps settle as slowly. Each band and code therefore keeps its own operating point, and no run counts two settings.

DAC transfer at DC
   The transient DAC transfer sampled code 512 before it had settled, 16 nA above its DC value at ss, so dac_dnl_min_lsb read 0.962, 0.846 and 0.997 at tt, ss and ff. The DC sweep gives 0.955, 0.979 and 1.000, and dac_lsb_na is unchanged.

Chain bench in one run
   The chain bench took 570, 572 and 669 CPU s in two runs (chain_m7 and chain_m14), each held 20 cycles in reset and planned 42 cycles to the first fb edge. It is now one run (chain) that releases reset after 6 cycles, counts six periods at M = 7, steps the program to M = 14 about nine cycles after the seventh fb edge, leaves that period out and counts six periods at M = 14 with the 150-cycle measurement window in them. The counter loads the program one prescaler clock after fb rises, so the step falls after one load and well before the next. The run plans 50 steps a cycle at an estimate just above the ring's frequency (5.46, 4.352 and 6.518 GHz) and is run again when the ring is faster or more than 1.5 % slower, so no cycle has fewer than 50 steps, where the old plan gave 49.1 to 49.5. It takes 404, 431 and 526 CPU s at tt, ss and ff (522 s for the old bench at tt on the same machine), still over its 5 minutes, because 252 counted cycles at 50 steps cost about 26 ms a step. meas_count reads 37 at ff against 38, since the window falls at another prescaler phase, and meas_count_errors stays 0.

Calibration logic and loop model
--------------------------------

Forced-up trim read a secant
   The ring's frequency against vfine compresses (at tt, band 10: a cubic through −50 to +300 mV has a quadratic term of −1.41 GHz/V² against a slope of 2.35 GHz/V), so a count forced up at 150 mV against parked reads the gain 5 to 9% low and a trim set from it runs the proportional gain high. The trim now makes three counts at the DAC preset, parked (C0) and forced up at trim t and 2t (C1, C2), and takes t times the slope at vfine_ref as (4·C1 − 3·C0 − C2)/2, which cancels the quadratic term. With t = 12 it reads the slope within 0.15% on that cubic, and 2t·Ip·R stays under 0.26 V, inside the pump's compliance.

Trim landed on coarse codes
   With a unit current of 6.25 µA the trim for a 2 MHz crossover landed at codes 8 to 9 at M = 14 and 4 to 5 at M = 7, where one step is 11 to 25% of the proportional gain. The pump's bias mirror (MNB and its cascode) now has 32 cells instead of 16 and the up diode takes a half copy, so the unit is 3.125 µA and Ip·R is 9.3 to 10.4 mV a step over the corners (cp_modes and spur benches). The loop bench's trim moved from 8 to 16 at tt and the loop still locks at tt and ff (`signoff sim` runs). The pump's up and down DC mismatch rose from 1.8 to 2.4% at tt, and the spur bench's equivalent static error from the pump's offset from 35 to 54 ps, still −50.7 dBc of spur.

DAC pair too close for the count
   At M = 7 a pair of counts 32 codes either side of the predicted code holds about 11 counts of difference in a 256-cycle window, so one count is ±9% of K_dac. The pair is now 128 codes either side, which holds the accumulator gain within 10% of the local slope on every parameter set of the logic bench (the concave DAC curve's chord is the residue).

Watchdog crossing lost the reference
   The first watchdog passed a toggle of every ref edge into the fb domain. During the band search fb runs at half the ref rate or less, so the sampled toggle could stay equal over many fb edges and ref_lost rose with the reference running. The ref edges now cross as a 3-bit Gray count through two flops.

Band change in lock loses lock
   Band tracking moves the band and shifts the accumulator by the measured band step in the same cycle, but the band bank switches at once while the DAC step passes the 31 ns filter on the ring's mirror gates. A band step of 4 to 13% of f then puts 1 to 4 ns of phase error on the loop before the DAC catches up. The logic now recounts the new band at the held code when lock is lost within 64 cycles of a band change, and relocks in about 4 µs, but the logic bench's drift case (the plant ramped by ±10% while locked) still fails its ±25 ps limit through the band change. No logic can mend it: a DAC pre-emphasis would need about four times the band step on the first cycle, far past the DAC's range. The fix lies in the ring, whose band switches must slew with the DAC filter's time constant so that the two steps cancel, or in a DAC span that covers the drift; it stays open under drift-after-lock.

Model TDC between whole codes
   The model first took the SAR code by interpolating between the TDC probes, which are whole codes 30 ps apart. That put transitions up to 15 ps off and doubled the local gain near lock. The model's corner now takes the loop bench's odd cubic through the probes, as the loop bench's code check does.

Model bench named like the model
   The model bench's script was first benches/model.py, which Python found ahead of the model package once benches/ led the import path, so both the model bench and the logic bench failed on import. It is benches/model_bench.py.

Ring at the slow corner's cold end
   The model bench's drift case at ss runs the ring at −40 °C with the high supplies, where its operating point fails in every stepping method (the bias cell's DC-floating compensation node, listed under crossings). That case is left unmeasured and the drift row at ss fails as not measured, while the corner's other figures stand. A DC sweep of temperature from 105 to −40 °C gave a nodeset from which the held-state point converged in a hand run, but the bias cell's own DC path is the fix.

Pump noise lost into a large C3
   The model bench first held vfine at vfine_ref through the sensed source, so the source and C3 shared the pump's noise current by their impedances, and the bias buffer's noise reached the sense through C3 in both the pump-on and the parked run. With C3 drawn ten times larger (the planted ripple-capacitor fault) the buffer's part swamped the pump's above 10 MHz, the on-less-parked excess went negative and the bench stopped on a spectrum that was not positive, where the fault should have failed the margin row. vfine is now held at a noiseless copy of vfine_ref's DC voltage (a noiseless 1 Gohm into 1 F), so C3 sees no noise voltage, all of the pump's noise current flows through the sense, and the buffer's noise reaches it only through R1 in both runs. A hand run of the faulted deck at tt gave a positive excess at every frequency from 1 kHz to 1 GHz.

Integral path's walk at the higher crossover
   Near lock the SAR reads only 7 or 8, so the integral path acts as a bang-bang path. While the code stays at 7 the accumulator steps by the same amount every cycle, and the proportional path turns that ramp of the DAC's frequency into a steady walk of the phase error at gain·K_dac/(1024·Kp) a cycle, where Kp is the proportional path's frequency per second of error. That walk scales as fc over the zero ratio. With the crossover at 2.7 MHz and the zero at fc/5 the loop bench at ff (`signoff sim` at commit 07646c7) walked 0.53 ps a cycle before the step against its 0.5 limit, and the loop model given that run's own gains walked 0.56 ps a cycle, with a longer settling run no better (0.60 at 44 cycles, 0.63 at 52). The integral zero now sits at fc/6.5, which brings the walk back to about that of the 2 MHz design with its zero at fc/5, adds about 2.5° of margin and takes the model's hand-over walk at ff to 0.40 ps a cycle (logic GAIN_CONSTANT 4754).

Random jitter over its limit, the attempts
   The model bench at commit 51e4a3a gave 8.89 ps at tt, 6.72 ps at ss and 10.18 ps at ff against 8 ps (`signoff sim` at tt and ss, the clean-clone CI run at ff). Taking the ring's white and flicker parts out of the model in turn shows that its white noise dominates (8.3 of 8.9 ps at ff at a 2.7 MHz crossover), not its flicker, and a per-device breakdown of the DAC noise run at tt puts 60 to 70% of the DAC path's noise in the bias cell's core devices, passed by the DAC's reference mirror.

   1. Crossover. The design rule's crossover was 2 MHz, which gave a closed-loop bandwidth of 2.45 to 2.58 MHz, low in the row's 2 to 4 MHz. A model sweep on the committed tt, ss and ff parameter sets showed that the bandwidth alone can take the ff figure no lower than about 8.4 ps before it passes 4 MHz, but that a 2.7 MHz crossover keeps the bandwidth under 4 MHz at M = 7 with one trim step to spare and brings tt under the limit. The logic's TRIM_CONSTANT and GAIN_CONSTANT, the model's design rule and the loop, spur and logic benches now use 2.7 MHz. `signoff sim` runs of the model bench at commit 07646c7 gave 7.98, 5.86 and 9.14 ps at tt, ss and ff (bandwidth 3.37 to 3.57 MHz, margin 64.7 to 67.7°). The loop bench at that commit locked at tt and ss (trim 21 and 31) but not at ff, where the transistor run walked 0.53 ps a cycle before the step against 0.5 (see the next note). With the integral zero moved to fc/6.5 the figures are those of the release runs in the README.

   2. Integral zero. Moving the zero from fc/5 to fc/6.5 (for the walk of the previous note) trims the peaking from 1.4 to 1.1 dB. `signoff sim` runs of the model bench at commit 178ddcf gave 7.86, 5.77 and 8.99 ps at tt, ss and ff, with bandwidth 3.33 to 3.56 MHz and margin 68.3 to 70.5°. At ff the ring alone gives 8.32 ps, the DAC path 3.23 ps.

   3. Bias noise through the DAC mirror. The DAC's unit cells were moved onto their own gate line, fed from the MREF diode through an rppd of about 20 kΩ (0.5 by 40 µm) and held by a 1.35 pF MIM (30 by 30 µm), a 2.3 MHz pole with the unit gates. The model bench at tt gave rj_dac_ps 3.28 against 3.46 and rj_ps 7.91 against 7.98 (`signoff sim` on a branch from commit 6520b8a), and the ring bench at tt still met its rows. The DAC's output current then took 328 and 568 ns to come within 1% after the supplies (vdd first, vcml first) against 25 and 171 ns, and a pole near 1 MHz, where the filter would pay, missed the logic's 1 µs start wait (0.92 and 1.16 µs). For 0.07 ps the change spent most of the start wait's margin, so it was not taken. A deeper filter needs a switch across its resistor held on through reset and the start wait, a new DAC control. The model fits the DAC noise as white plus flicker, which follows such a filter's roll-off only in part.

   Analysis shows the row out of reach at ff without the ring: the ring's white noise alone gives 8.32 ps there, and the bandwidth can rise no further within its row. Its noise current and q_max scale together with the stage current at a fixed swing and frequency, so about 30% more current in the ring's stages (ring 7.2 ps) would bring ff under the limit. That belongs with the ring's redraw, where the range rows are rerun, and random_jitter stays pending at ff with 8.99 ps.

Schematics
----------

Redrawn sheets reordered their netlists
   The eight leaf sheets that scripts had written as device grids (bias, c2c, cp, dac, div2, pfd, prescaler and ring) were redrawn by hand with wires, and each redrawn netlist matched the old one in devices, parameters, ports and connections. xschem lists devices in the order of the sheet's lines, though, and the new order changed the solver's path. In the clean-clone sign-off run of cc6a9ed the tdc bench's source deck at ss found no operating point for the bias cell (gmin and source stepping failed at ibias_tvc_up), and the twenty mismatch samples of static_phase_error fell on other devices (worst 13.3 ps against 23.3 ps). The same run found the ring's operating point in the model bench's drift case at ss, −40 °C and the high supplies, which the old order misses, so that failure depends on the solver's path as well as on the bias cell's DC-floating node. The redrawn sheets now list their devices in the old order, so each netlist is the old one line for line but for the names of internal nets. The ring's and bias cell's redraw had also dropped the internal names that the benches probe (o1p to o2n, tm1 to tl3, vdn, start), which labels now restore.
