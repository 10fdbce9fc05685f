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

