# Loop model

The loop model is a Python package (NumPy and SciPy) built on one parameter file per corner. It steps the analog loop one reference period at a time around the logic, gives the linear loop's gain, bandwidth and margin, estimates random jitter by source, and gives the supply-induced jitter, the delta-sigma's tones and the DAC's drift margin. It is imported from the repository root (`from model import corner, plant, linear, noise`), and `python3 -m model FILE --m 14` prints every figure at one corner as `name = value` lines (with `--plot FILE` it also writes the phase noise by source as a PNG).

| Module | Contents |
| --- | --- |
| corner | the parameter file and the ring, pump and TDC built on it |
| plant | the analog loop per reference period, for the logic's testbench |
| linear | open-loop gain L(s), closed loop, error transfer, bandwidth, margin, and the trim and gain of the design rule |
| step | the locked loop's response to a reference phase step, with the logic's accumulator in manual mode |
| noise | phase noise by source, rms jitter and the delta-sigma's tones |
| supply | jitter from a sinusoid on vcml |
| drift | the DAC code that lock needs at the other temperature and supply end, with band tracking |
| figures | every figure at one corner, used by `python3 -m model` |

## Parameter file

Each corner has one JSON file, written by the model bench from its own simulations and read by `Corner.load`, which raises ValueError on a missing field or a garbled value. A bench that measures the loop but not its noise reads the file with `noise=False`, and every noise figure then fails. Units are SI. The "run" field names the run that measured the figures, and tests/cases/corner_example.json is hand-written from the README's schematic figures for the unit tests only.

| Field | Meaning |
| --- | --- |
| format, corner, run, source | 1, tt/ss/ff, the measuring run, schematic or extracted |
| vdd, vcml, temp_c, ref_period_s | the corner's supplies, temperature and reference period |
| ring.bands_hz | ring frequency at DAC code 512 with vfine at vfine_ref, per band, null where not measured |
| ring.dac_curves | frequency against DAC code in a measured band, codes 0, 256, 512, 768 and 1023 at least |
| ring.fine_curves | frequency against vfine − vfine_ref at a stated DAC code, including 0 and both signs |
| ring.pushing_vcml_hz_per_v | ring frequency per volt of vcml at the 3.5 GHz setting |
| ring.temperature_drift | null, one {temp_c, factor} or a list of {temp_c, vdd, vcml, factor} |
| pump.ip_r_v | forced up less parked vfine, by trim code |
| pump.r_ohm, pump.ripple_pole_hz | series R and the pole of R with C3 and the fine input |
| pump.offset_v | mean vfine − vfine_ref in lock with the PFD and pump alone, or null |
| tdc.probes | SAR code against phase error (fb later than ref positive) |
| dac.tau_s, dac.lsb_a | the DAC filter's time constant and the DAC's LSB current |
| bias.start_s | bias settling to 1% from the supply ramp |
| noise | device noise and sensitivities, listed under Noise |

The ring runs at f(band, dac, v) = bands_hz[band] · D(dac) / D(512) · F(v) / F(0), where D and F are the DAC and fine curves of the measured band nearest to the band, each a monotone cubic through its points continued along its end slopes. K_fine is the slope of F at v = 0, so the curve's compression is kept. A band without a figure is placed geometrically between measured bands and continued from the two nearest at either end. Ip·R is linear in trim between the points and 0 at trim 0. The SAR code is the nearest code on the loop bench's odd cubic through the probes (least squares over the unsaturated probes within 200 ps), continued beyond the probes along its end slopes and held to 0 to 15. The cubic must rise over the probes. The probes are whole codes 30 ps apart, so a curve through them by interpolation would misplace the transitions by up to half a probe step, where the fit spaces them evenly. The TDC gain is the cubic's slope at the lock error, where the loop bench's line through the same probes crosses 7.5.

## Plant

`Plant(corner, m, ref_period=None, seed=1, start_error=0.0, settled=False)` holds the ring's phase, vfine, the DAC filter, the divider, a tri-state PFD and the measurement counter. Each call of `cycle(drive)` runs one reference period from a ref edge, with the logic's outputs in a `Drive` taking effect 0.2 ns after the edge, and returns a `Sense` with the code that stands on the pins before the next ref edge.

- The DAC filter follows the code with tau. vfine follows the pump through the ripple pole, with Ip·R while UP is on, −Ip·R while DN is on, and the static offset otherwise, and its state carries across periods.
- The ring's phase is integrated over four sub-steps a period, and an fb edge falls every 2M ring cycles once the divider leaves reset.
- The PFD holds UP from a ref edge to the next fb edge and DN from an fb edge to the next ref edge, so a missing fb edge leaves the pump on. The reported error is nan in divider reset, with the reference stopped, or beyond half a period.
- The counter is cleared in divider reset, opens on meas_en rising with a random prescaler phase from the seed, counts P pulses per fb period while meas_en is high, holds while it is low and wraps at 4096.
- From power-up the ring's frequency rises as 1 − exp(−t ln 100 / bias_start) and the DAC filter starts empty. A plant built settled starts with both at their final levels.

The corner's pump offset was read in lock, where the pulses of the lock error (the line through the probes crossing 7.5) were part of it, so the plant subtracts Ip·R times that error over the period and makes those pulses itself.

## Linear loop

With the phase error in seconds,

L(s) = exp(−sT/2) · [Ip·R·K_fine / (N·s·(1 + s/ωp)) + Ki·exp(−sT) / (N·s²·(1 + s·τ))], Ki = 2·G·g·K_dac / 1024,

where G is the TDC gain in codes per second, g the accumulator gain and τ the DAC filter. The accumulator and the DAC's hold together act as 1/(sT) with one period of latency, and the PFD's sampling is the half-period delay on the whole. An optional fine-control pole multiplies the proportional path. The closed loop L/(1 + L) takes the reference's time to the output's time. The bandwidth is the lowest frequency at which the closed loop falls through −3 dB, and the margin is taken at the lowest unity-gain crossover. The phase error after a reference step is the inverse transform of the step times 1/(1 + L). Where no trim or gain is given, the design rule picks the trim whose Ip·R·K_fine lies nearest 2π·fc·N with fc = 2.7 MHz, and the accumulator gain (1 to 255) that gives Ki = ωc²·N/6.5, which puts the integral zero at fc/6.5.

## Step response

`step_response` runs the plant settled and in normal mode from a start error and a settled accumulator (10 integer and 10 fraction bits), with the logic's accumulator and first-order delta-sigma in manual mode as the loop bench's own `accumulate` computes them. The preset takes the accumulator's integer part and the top eight bits of its fraction, the delta-sigma starts from a cleared residue, and the DAC filter starts at the preset's level. Ref edges from the step cycle on come earlier by the step, so that the phase error steps by it. The TVC holds its reset through the first cycle after a stopped reference, so the first code, like the code ahead of the first edge, is the code of a zero error.

With the example set's gains (trim 15, accumulator gain 13, crossover 1.95 MHz), the plant's response to a −100 ps step stays within 7.4 ps of the linear loop's over 60 cycles and within 3.4 ps from the fifteenth cycle on. Most of the early gap is the linear loop's half-period sampling delay, because the plant's pump acts from the ref edge itself. These figures come from the unit tests, not from a measured corner.

## Noise

Every level is an estimate from simulated sensitivities and device noise through the linear loop, not a measured spectrum. Jitter is σ_t = sqrt(2·∫L(f) df) / (2π·f0) over 10 kHz to 62.5 MHz, with f0 = N/T.

| Source | Fields | Path to the output |
| --- | --- | --- |
| ring | frequency_hz, stages, gamma_rms, gamma_dc, qmax_c, white_a2_per_hz, flicker_a2 | L = nodes · (Γ_rms²·S_w + Γ_dc²·S_flicker(f)) / (2·q_max²·ω²), times \|1/(1 + L)\|² |
| pump | white_a2_per_hz, flicker_a2, on_s | current PSD times on_s/T, and 4kTR, on vfine through the ripple pole into K_fine, times \|1/(1 + L)\|² |
| reference | white_s2_per_hz | times (2π·f0)² and the closed loop |
| dac | white_a2_per_hz, flicker_a2, hz_per_a | tail current into frequency through the DAC filter, times \|1/(1 + L)\|² |
| tdc | (from the probes) | LSB/√12 sampled at f_ref through the integral path alone |

The ring has 2·stages noisy nodes. Each single-ended output of a CML stage has its own load and transistor, so their noise is uncorrelated, and the noise current and q_max in the file are taken per single-ended node. The ISF comes from the phase shifts that small charge kicks over one period leave (Γ = Δφ·q_max/Δq). The ring's figures serve only a carrier within 5% of the frequency they were taken at, and elsewhere the jitter is not estimated. The delta-sigma's tones are deterministic and are reported apart from the random jitter. For a fraction k/q in lowest terms the carries repeat every q periods, and every line up to f_ref/2 is weighted by the hold, the DAC filter, K_dac and the error transfer.

## Supply and drift

Supply-induced jitter is the frequency modulation of 20 mV peak at 1 MHz on vcml through the pushing, Δf/(f_m·√2·2π·f0) rms, times |1/(1 + L)| at 1 MHz.

The drift margin starts from the band and code at lock and asks which code holds the same frequency with the ring scaled by each drift factor. An entry measured at its own supply is taken as it stands, and one given at temperature alone is also moved by the pushing over vcml ±5%. While the code lies within 64 codes of a rail, band tracking moves one band toward that rail and shifts the accumulator by the band step, taken at mid-scale as the search measures it, and the integral path then settles on the code that the new band needs. A shift that lands within 64 codes of the other rail would send the tracker straight back, and that case is not held. Otherwise the margin is the distance from the final code to the nearer rail, and the case is held when that code lies inside the rails, at an end band too.
