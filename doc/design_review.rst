Design review
=============

The plan was reviewed twice before circuit work, from the specification and the plan alone, by working concrete cases by hand. Nothing was simulated in either review. The first review found nine faults (R1 to R9) and the plan was fixed before design started. The second found five cases (S1 to S5) against the fixed plan. No limit of the specification was eased for any of them.

The last column gives the test or run that covers each case and whether that run exists in this release. A case whose run is not built yet stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The TVC integrated whole UP and DN pulses, so the PFD reset overlap (0.4 to 0.75 ns) charged both capacitors at 1 mV/ps. At ss and 1.14 V the charged node needed about 0.95 V at full scale and the transfer clipped.
     - high
     - The TVC integrates only the net pulses (up·dnb and dn·upb). The largest TVC node stays below vdd − 0.35 V at ss.
     - tdc bench at every corner, ±200 ps in both edge orders (row tvc_transfer), printing peak_tvc_v and headroom_v. The slow-and-cold crossing run is pending (crossings).
   * - R2
     - Band search and trim counted with the proportional path closed, whose hold range locks the ring inside each count window, so both trim counts read alike and K_dac reads zero.
     - high
     - The pump has off, normal and forced-up modes and is parked during search and trim.
     - Pump modes shown by the cp_modes bench. The logic bench around the model is pending (logic, logic_bench).
   * - R3
     - Range and overlap were to be measured at the vfine extremes, which the locked loop never reaches, and the DAC alone covered only 2.62:1.
     - high
     - Bands 6.5% apart with a DAC span of at least 10% of f. Range and overlap are measured over the DAC span with vfine at vfine_ref.
     - ring bench rows range_low, range_high and band_overlap, measured that way. The settling run at ss and M = 14 is pending (lock_settle).
   * - R4
     - TVC sampling hung on the falling edge of ref, so at 55% duty and ss the reset had 0.1 ns before the window reopened and a residue carried into the next sample.
     - high
     - Every TVC edge derives from the rising edge of ref: sample after a 1.5 ns delay line, a timeout at sample + 3 ns, at least 1 ns of reset ending before 7.5 ns.
     - tdc bench at 45% and 55% duty at every corner, with ±1 ps and ±25 ps inputs and residue_lsb after reset.
   * - R5
     - The trim counted fb over 256 cycles, about 12 counts across the DAC span, so quantisation put the gain error near the +35% that takes the bandwidth over 4 MHz.
     - high
     - A 12-bit measurement ripple counter on the prescaler output, and a trim that measures Ip·R·K_fine directly (forced up against parked) with a 5-bit cp_trim.
     - Measurement counter shown by the chain bench. The model bench with the counter's quantisation and window phase is pending (model).
   * - R6
     - Cold-start lock had no time budget and took about 18 µs before bias start-up and lock detection.
     - high
     - A cycle budget of 12.6 µs, with the DAC preset interpolated from the trim counts.
     - Pending: model lock_us at M = 7 and 14 at every corner with the target at a band edge (row cold_lock).
   * - R7
     - The pushing budget was taken per period, and 20 mV at 1 MHz gives about 170 ps rms after the loop, not 1 ps.
     - medium
     - Pushing of at most 6 MHz/V for the stretch row, which needs a ring regulator beyond the first release.
     - ring bench prints pushing_mhz_per_v. The model's supply jitter figure and its unit test are pending (model).
   * - R8
     - A lost reference froze the TVC, SAR and all ref-clocked logic while lock stayed asserted.
     - medium
     - A watchdog clocked by fb clears lock after 8 fb edges with no ref edge, parks the pump and holds the DAC.
     - Pending: logic bench case with ref stopped while locked (logic).
   * - R9
     - The loop run of 100 cycles and the fault reruns took CI to about 39 minutes.
     - medium
     - The loop run is 50 cycles from a preset found by its own short ring sweep, faults aim at short benches, and the tdc mismatch samples use a short input set.
     - Every bench prints cpu_s, and make check prints them with the wall time.
   * - S1
     - The band is chosen once. A lock at vcml = 2.375 V followed by a rise to 2.625 V moves an unregulated ring by about 84 MHz, more than the DAC margin left by the nearest band, so the DAC rails and lock is lost.
     - high
     - Budget the ring drift over the whole supply and temperature ranges and widen the DAC span to cover it beyond the band spacing.
     - Pending: a run that locks at one extreme and moves to the other (drift-after-lock). The ring bench prints pushing_mhz_per_v.
   * - S2
     - Bias start-up was never simulated, while cold lock assumed 1 µs for it. A slow or failed start-up makes the band search read a slow ring and pick the wrong band.
     - high
     - A bias bench ramping both supplies from zero in either order at every corner, feeding its settling time into the model's start-up wait.
     - bias_startup bench (figures in the datasheet). Feeding the model is pending (bias-startup, model).
   * - S3
     - The lost-reference status could not be read, because the register block stops with the reference.
     - medium
     - Lock and reference-lost as direct output pins, cleared asynchronously by the fb watchdog.
     - Pending: logic bench with ref stopped, checking those pins (lost-reference-pins).
   * - S4
     - With sixteen codes over ±200 ps and no defined zero code, a loop that treats code 8 as zero rests up to 25 ps beyond the offset that the row measures.
     - high
     - Offset-binary code with the 7/8 transition at zero phase error, accumulated as 2·code − 15 so the loop settles on that transition, which is also what offset_ps measures.
     - tdc bench offset_ps (row static_phase_error) and the loop bench, whose accumulator adds 2·code − 15.
   * - S5
     - The only configuration is of kind models, so the range rows can pass on the schematic after the ring is drawn, whatever its extraction or LVS shows.
     - high
     - A second configuration of kind analog for the drawn ring, carrying the range and overlap rows and the layout fault.
     - Pending until the ring is drawn (ring-layout, fault-layout).

First landing
-------------

The first transistor-level loop was reviewed from its cell netlists, benches, logs and sign-off figures, with hand calculation and no simulation. The cases below are against that landing.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R10
     - The schematic ring tops out at 3.88 GHz at ss, and a drawn ring runs at 0.45 to 0.8 of its schematic, so range_high fails once extracted. Linear band units give 12.5% steps at band 0 and 4.5% at band 15.
     - high
     - Geometric band steps, the top band at least 4.2 GHz at ss and the bottom at most 1.66 GHz at ff with wire loads, and an even DAC span.
     - Open (ring-range-margin). ring bench at every corner, and the extracted ratio at the layout stage.
   * - R11
     - Two of twenty mismatch samples give 45.0 and 48.3 ps of zero-code offset and three find no operating point, because the TVC and CDAC nodes float between resets and the comparator offset reaches about 30 mV sigma at their low common mode.
     - high
     - Hold the TVC and CDAC nodes in reset whenever no window is open, and give the comparator a preamplifier or offset storage.
     - static_phase_error over 20 samples, each finding its operating point without a nodeset. The TVC is redrawn with its nodes and the CDAC islands held in reset whenever no window is open, and the comparator sits behind a preamplifier. All twenty samples found their operating point with no nodeset, with 1.7 to 21.7 ps of offset (`signoff sim` of the tdc bench at tt with 20 samples, schematic), and tvc_transfer stayed at 6.65, 7.55 and 6.25% at tt, ss and ff (`signoff sim`, schematic).
   * - R12
     - The lock verdict passes with a dead integral path, because the DAC preset alone holds the error near 9 ps.
     - high
     - The verdict also checks that the DAC code moves toward the starting error and equals the preset plus the accumulated 2·code − 15 times the gain.
     - loop bench, in both of its runs: the DAC code must equal the code that the preset and the accumulated codes times the gain give through the logic's first-order delta-sigma in every cycle, and in the settling run it must first move toward the starting error. It holds in every run of the loop bench at tt, ss and ff (sign-off run), and the stepped runs check it too (R20).
   * - R13
     - CI took 102 minutes, and a second clean-clone run failed after 126 minutes when the chain and loop benches ran past their limits. The loop bench was listed last, bench scripts ran several ngspice processes of their own beside signoff's, and the loop held 1,897 MOS against 700 planned (counter 774, SAR 426, mostly kit cells).
     - high
     - The loop bench is listed first and runs at every corner, every bench script runs one ngspice at a time, the measurement counter's clock is gated by meas_en, the counter and the SAR logic lose devices, and the parked alignment run stops at its first fb edge.
     - make check prints each bench run's CPU time and their sum, and .ci/run prints the wall time, which must stay within 60 minutes on 8 cores. The counter (774 to 295 MOS) and SAR (426 to 163 MOS) are done. The whole transistor loop still needs about an hour to settle at tt, so the loop bench uses the specification's two runs (a settling run with the oscillator and dividers behavioural and fitted at the corner, and ten judged transistor cycles started in lock after a warm-up cycle). The ring bench takes about half its former time and the chain bench a quarter less. The locked limits now list the loop's rows first, so signoff starts its runs first. The loop decks leave out the measurement counter's idle ripple bits (its enable cell holds their clock low while meas_en is low, and every transistor run checks that it stays low), release the divider at 2 ns, and run 36 settling cycles with a 40 ps step. With the checks of R20 to R22 and two warm-up cycles the loop bench took 1,607, 1,538 and 1,958 CPU s at tt, ss and ff in the clean-clone sign-off run of e44b1ce, still over the 25 minutes planned, and its limit is 55 minutes (listed as loop-run-time). That CI run took 32 minutes 56 seconds.
   * - R14
     - The TVC reset ends at 7.30 ns at ss against 7.5 ns and lasts 1.01 ns at ff against 1 ns, and no row gates either.
     - medium
     - Sample about 1.0 ns after ref.
     - Own rows tvc_reset_end (at most 7.5 ns) and tvc_reset_length (at least 1 ns) on the tdc bench at every corner, the worst over the sweep's cycles. The sample delay resistor is 13 kΩ, and sample comes 1.07, 1.44 and 0.79 ns after ref at tt, ss and ff. The reset ends by 5.05, 6.81 and 3.82 ns and lasts at least 1.53, 2.02 and 1.15 ns (`signoff sim` of the tdc bench at 048a848, and the same in the sign-off run of 7f7e3b5, schematic).
   * - R15
     - tvc_transfer is judged against a capacitance taken at 1 GHz and only from 50 ps up, so a factor-2 gain error near zero or a fixed charge packet would pass.
     - medium
     - Judge against I·T/C with the DC current and the held node's low-frequency capacitance, from ±5 ps to full scale, and fix the steering path that stores charge.
     - The tdc bench judges tvc_transfer against the source's DC current and the held node's capacitance at 1 MHz from its source deck, from ±5 ps to ±200 ps in both edge orders, on a 5 ps time grid through the pulses, and prints the gain I/C of each side beside the fitted slope. Its unit tests catch a factor-2 gain error in either order and a packet of 0.5 fC a pulse. The steering switches are 3 µm, so the source keeps its current up to full scale at ss (the node took 440 fF at 10 MHz and 211 fF at 1 GHz there, now 233 fF at 1 MHz). The PFD's complements lagged the true outputs by about 28 ps, so the lagging side drained its held node while its integrating switch was already open, and cross-coupled output pairs with a balanced reset load cut that (design notes, Complement skew at the steering pairs). The row reads 6.11, 12.03 and 14.92% at tt, ss and ff (`signoff sim` of the tdc bench at 6156acd, and the same in the clean-clone sign-off run of ae3396f) and stays open (haavi:spec:tvc_transfer). A saturated PMOS holding the source node off the held node met it at 4.66, 4.01 and 7.81% (`signoff sim` at 8db11ef), but the loop bench at ff then lost its operating point path in the sign-off run of f158bb5, so it is not kept (design notes, Matched splitters and a held source node).
   * - R16
     - The fine pair is referenced to a resistor tap of vdd with a 70 MHz pole, so 10 mV of vdd ripple at 125 MHz gives a spur near −30 dBc.
     - medium
     - Reference the fine pair to vfine_ref or filter its reference well below the loop bandwidth.
     - Open (fine-reference). ring bench vdd pushing and a spur bench with vdd ripple.
   * - R17
     - The trim lands at codes 9 to 13, where a step is 4 to 6% of the proportional gain.
     - low
     - Halve the pump's unit current.
     - Done. The pump's unit current is 3.125 µA, and the logic's trim for the 2.7 MHz crossover lands at codes 15 to 29 over M = 7 to 14 and the corners (model bench, sign-off run of e042cd3). Bandwidth and margin after trim are the model bench's rows.
   * - R18
     - The c2c's LV inverter gates are ac-coupled to 2.5 V nodes, which can exceed 1.32 V with vcml ramping first.
     - low
     - Clamp or bias those gates from vdd. The c2c's own self-bias already does so: with vdd off the pass gate's PMOS and the inverter's NMOS hold the gate node near a threshold, and with vdd up the NMOS pass gate returns it within about a nanosecond. No device was added.
     - Met at every corner. The power-up bench now contains the clock c2c and its clock-tree load and prints lv_stress, the largest gate-source, gate-drain, gate-bulk or drain-source voltage of every 1.2 V MOS in its flattened deck in either ramp order: 1.235, 1.197 and 1.276 V at tt, ss and ff, the c2c's coupled gates at most 0.61 V (`signoff sim` bias_startup, commit 7bad439). Hand runs with vcml stepping in 5 ns lifted those gates to 0.94 V at most. At the crossing of ss with −40 °C and the high supplies it read 1.342 V, on the bench's clock-tree buffer, which was trapezoidal ringing on the deck's 1 ns step; with Gear integration it reads 1.269 V there and 1.146 V at ff with 105 °C and the low supplies (`signoff sim` bias_startup, 31b6ffd).
   * - R19
     - The leaf schematics are device grids joined by net labels, written by schematic writers, so their topology cannot be read and several lack size reasons.
     - medium
     - Each leaf drawn by hand in xschem with wires and a reason beside each size, and the writers removed.
     - Done. bias, c2c, cp, dac, div2, pfd, prescaler and ring are redrawn by hand with wires and the writers are removed. Each redrawn sheet's netlist has the same devices, parameters, ports and connections as the written one's (a comparison of the two netlists up to the names of internal nets), the devices stand in the same order, and the nets that the benches probe keep their names.

Loop at tt
----------

The landed loop (two-run loop bench, redrawn TVC, SAR preamplifier, lean counter) was reviewed by reading the loop bench, its measurement code, the netlists and the sign-off run's logs, with short runs of the loop bench's own ring decks at ss and ff, a run of the SAR preamplifier alone, and one loop bench run at tt on a copy with the SAR stuck. The cases below are against that landing.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R20
     - The lock verdict passed a stuck SAR. With the SAR's code tied to 1001 on a copy, the settling run at tt went from 101.18 to −0.91 ps and printed settling_locked = 1, because a correction's sign was judged only beyond 25 ps and the first error within 25 ps counted as a move toward it. The ten transistor cycles judged no sign, so a pump with up and down swapped would pass them.
     - high
     - The loop bench measures its own corner's TDC transfer (PFD, TVC and SAR alone, thirteen probes 30 ps apart from −180 to +180 ps), and every cycle beyond 50 ps of error must give a SAR code within ±1 of the code that an odd cubic through those probes predicts (a straight line read low between them, where the TVC's gain falls, and four probes pinned the cubic only to about half a code at ff). The first cycle after a stopped ref is judged against a zero input, because the TVC holds its reset through it. The transistor run takes a −100 ps ref step after its third cycle, the phase-domain run takes the same step from the same start, and the transistor run must follow it within 20 ps and ±1 code and decay in the step's sign.
     - Unit tests on a per-cycle loop model: a good run gives locked 1, and a stuck SAR, a swapped pump and a swapped TVC each give 0, in the settling run and in the stepped run (tests/test_loop.py). Loop bench at tt, ss and ff (sign-off run).
   * - R21
     - The transistor run drifted by 2.26 ps a cycle, because the phase-domain ring was fitted to the parked loop (pump off) with K_dac from the ring alone, about 1 MHz from the transistor loop at the held code.
     - medium
     - The phase-domain ring is fitted to the whole transistor loop with its pump on, from a run that also gives the ref driver's delay. The transistor run's own first fb edge gives the loop's frequency at the held code, and the bench prints its gap to the fit and refits once, with a second settling run, where the gap exceeds a quarter LSB. The transistor run's drift before the step must stay under 0.5 ps a cycle. The drift came from the truncated accumulator, so the logic now passes the fraction to the DAC through a first-order delta-sigma, the ring filters its DAC mirror gates over four reference periods, and the stepped runs start at the settled accumulator with its fraction and with the DAC filter at that fraction. The DAC preset includes the pump's mean offset on vfine in lock, and each stepped run opens with two warm-up cycles that are not judged. The divider's c2c held its ac-coupled inverters at their trip points through pass gates so weak at ss that its delay settled over some 20 ns, so the first fb edge led the later ones by 11 ps; the pass gates are now a quarter as long. The ring's start-up kicks its bias line and its DAC filter node, which recover over 15 to 45 ns and slowed the transistor ring through the judged cycles at ff; every whole-loop deck starts both nodes lower by the steps that the ring run at the loop's code extrapolates to.
     - loop bench prints frequency_gap_mhz and locked_drift_ps_per_cycle at every corner (sign-off run).
   * - R22
     - The loop bench's own ring decks failed at ss (band 11) and ff (band 10), because their .ic on outp and outn left no operating point.
     - high
     - Every deck with the transistor ring starts from its balanced operating point with a 300 µA kick on outp for 70 ps, keeping only the divide-by-2 latch states, on KLU with fixed bias nodesets on the bias outputs (the ring bench itself now runs without them). A deck whose operating point fails on KLU runs again on SPARSE.
     - loop bench at ss and ff (sign-off run).
   * - R23
     - static_phase_error printed the midpoint of a 3.33 ps bracket, so a true offset of 26.6 ps could print 25.0 and pass.
     - medium
     - The bracket's end farthest from zero is printed.
     - Unit test with the transition at +25.3 and −25.3 ps, each printing 26.67 ps. tdc bench over 20 samples (sign-off run).

The review also noted that the design notes called SAR code 8 zero error, while the accumulator steps by 2·code − 15, so code 8 is +1 and the converter is mid-rise with no zero code. The notes now say so. The preamplifier's differential gain of 1.6 to 2.3 leaves most of the comparator's offset in place, which the static_phase_error row still covers.

Loop at every corner
--------------------

The loop locked at tt, ss and ff was reviewed against the trim and cold start that the logic was about to build, with short runs of the loop bench's ring decks. The rows below name the runs of this release that cover each case. Figures come from `signoff sim` runs of the model, logic and loop benches on the schematic; the clean-clone sign-off run is the final word.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R24
     - A trim counted forced up against parked reads a secant of the compressed tuning curve, 0.81 of the slope at vfine_ref over 0.3 V at tt, so the proportional gain runs 20 to 23% high.
     - medium
     - Three counts at the DAC preset, parked and forced up at trim 12 and 24, give the slope as (4·C1 − 3·C0 − C2)/2, which cancels the quadratic term. The pump's unit current is halved (R17), so the trim lands at codes 15 to 29 with the 2.7 MHz crossover.
     - logic bench, sign-off run of e042cd3: trimmed gain 0.954 to 1.010 of 2π·fc·N on the tt, ss and ff parameter sets; model bench, same run: bandwidth 3.33 to 3.56 MHz and margin 68.3 to 70.5 degrees at M = 7 and 14 at tt, ss and ff.
   * - R25
     - The DAC preset and K_dac came from counts at codes 512 and 768 of a concave curve, putting the preset 1.25% off and the accumulator gain 24% high.
     - low
     - After the band is chosen, a pair of counts 128 codes either side of the predicted code gives the preset and K_dac (32 codes held only about 11 counts at M = 7).
     - logic bench, sign-off run of e042cd3: preset within 0.1% of f and K_dac within 5% of the local slope on every parameter set (0.953 to 1.025).
   * - R27
     - Temperature drift after calibration rails the DAC, because the DAC spans about ±9% about its middle and the ring drifts 5.5% from 27 to 105 °C.
     - high
     - The logic tracks bands in lock, shifting the accumulator by the band step measured in the search. The static check holds, but the band bank switches at once while the DAC step is filtered over 31 ns, so a band change costs about 4 ns of phase error and a relock.
     - Open (drift-after-lock, logic_bench's drift case). Model bench row drift_dac_held, sign-off run of e042cd3: 101 codes of margin at tt and 346 at ff; at ss not measured (crossings).
   * - R28
     - At −40 °C with ss MOS the TVC never sampled, because arb floated up before sq tripped.
     - high
     - A keeper holds arb in place of the always-on pull-up.
     - tdc_code_follows at every corner, both temperature and supply ends.
