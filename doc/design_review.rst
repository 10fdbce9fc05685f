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
