# Loop model

The loop model is a Python package (NumPy and SciPy) built on one parameter file per corner. It steps the analog loop one reference period at a time around the logic, gives the linear loop's gain, bandwidth and margin, estimates random jitter by source, and gives the supply-induced jitter, the delta-sigma's tones and the DAC's drift margin. It is imported from the repository root (`from model import corner, plant, linear, noise`), and `python3 -m model FILE --m 14` prints every figure at one corner as `name = value` lines.

| Module | Contents |
| --- | --- |
| corner | the parameter file and the ring, pump and TDC built on it |
| plant | the analog loop per reference period, for the logic's testbench |
| linear | open-loop gain L(s), closed loop, error transfer, bandwidth, margin, the plan's trim and gain rules |
| step | the locked loop's response to a reference phase step, with the logic's accumulator in manual mode |
| noise | phase noise by source, rms jitter and the delta-sigma's tones |
| supply | jitter from a sinusoid on vcml |
| drift | the DAC code that lock needs at the other temperature and supply end, with band tracking |
| figures | every figure at one corner, used by `python3 -m model` |

## Parameter file

Each corner has one JSON file, written by the model bench from its own simulations and read by `Corner.load`, which raises ValueError on a missing field or a garbled value. Units are SI. The "run" field names the run that measured the figures, and tests/cases/corner_example.json is hand-written from the README's schematic figures for the unit tests only.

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

The ring runs at f(band, dac, v) = bands_hz[band] · D(dac) / D(512) · F(v) / F(0), where D and F are the DAC and fine curves of the measured band nearest to the band, each a monotone cubic through its points continued along its end slopes. K_fine is the slope of F at v = 0, so the curve's compression is kept. A band without a figure is placed geometrically between measured bands and continued from the two nearest at either end. Ip·R is linear in trim between the points and 0 at trim 0. The SAR code is the nearest code on the piecewise-linear curve through the probes, continued beyond them at the TDC gain and held to 0 to 15. The TDC gain is the least-squares slope through the probes whose codes are not saturated.

## Plant

`Plant(corner, m)` holds the ring's phase, vfine, the DAC filter, the divider, a tri-state PFD and the measurement counter. Each call of `cycle(drive)` runs one reference period from a ref edge, with the logic's outputs in a `Drive` taking effect 0.2 ns after the edge, and returns a `Sense` with the code that stands on the pins before the next ref edge.

- The DAC filter follows the code with tau. vfine follows the pump through the ripple pole, with Ip·R while UP is on, −Ip·R while DN is on, and the static offset otherwise, and its state carries across periods.
- The ring's phase is integrated over four sub-steps a period, and an fb edge falls every 2M ring cycles once the divider leaves reset.
- The PFD holds UP from a ref edge to the next fb edge and DN from an fb edge to the next ref edge, so a missing fb edge leaves the pump on. The reported error is nan in divider reset, with the reference stopped, or beyond half a period.
- The counter is cleared in divider reset, opens on meas_en rising with a random prescaler phase from the seed, counts P pulses per fb period while meas_en is high, holds while it is low and wraps at 4096.
- The ring's frequency rises as 1 − exp(−t ln 100 / bias_start) from power-up unless the plant is built settled.

The corner's pump offset was read in lock, where the pulses of the lock error (the line through the probes crossing 7.5) were part of it, so the plant subtracts Ip·R times that error over the period and makes those pulses itself.

## Linear loop

With the phase error in seconds,

L(s) = exp(−sT/2) · [Ip·R·K_fine / (N·s·(1 + s/ωp)) + Ki·exp(−sT) / (N·s²·(1 + s·τ))], Ki = 2·G·g·K_dac / 1024,

where G is the TDC gain in codes per second, g the accumulator gain and τ the DAC filter. The accumulator and the DAC's hold together act as 1/(sT) with one period of latency, and the PFD's sampling is the half-period delay on the whole. An optional fine-control pole multiplies the proportional path. The closed loop L/(1 + L) takes the reference's time to the output's time. The bandwidth is the lowest frequency at which the closed loop falls through −3 dB, and the margin is taken at the lowest unity-gain crossover.

## Noise

Every level is an estimate from simulated sensitivities and device noise through the linear loop, not a measured spectrum. Jitter is σ_t = sqrt(2·∫L(f) df) / (2π·f0) over 10 kHz to 62.5 MHz, with f0 = N/T.

| Source | Fields | Path to the output |
| --- | --- | --- |
| ring | frequency_hz, stages, gamma_rms, gamma_dc, qmax_c, white_a2_per_hz, flicker_a2 | L = nodes · (Γ_rms²·S_w + Γ_dc²·S_flicker(f)) / (2·q_max²·ω²), times \|1/(1 + L)\|² |
| pump | white_a2_per_hz, flicker_a2, on_s | current PSD times on_s/T, and 4kTR, on vfine through the ripple pole into K_fine, times \|1/(1 + L)\|² |
| reference | white_s2_per_hz | times (2π·f0)² and the closed loop |
| dac | white_a2_per_hz, flicker_a2, hz_per_a | tail current into frequency through the DAC filter, times \|1/(1 + L)\|² |
| tdc | (from the probes) | LSB/√12 sampled at f_ref through the integral path alone |

The ring has 2·stages noisy nodes. Each single-ended output of a CML stage has its own load and transistor, so their noise is uncorrelated, and the noise current and q_max in the file are taken per single-ended node. The delta-sigma's tones are deterministic and are reported apart from the random jitter. For a fraction k/q in lowest terms the carries repeat every q periods, and every line up to f_ref/2 is weighted by the hold, the DAC filter, K_dac and the error transfer.

## Supply and drift

Supply-induced jitter is the frequency modulation of 20 mV peak at 1 MHz on vcml through the pushing, Δf/(f_m·√2·2π·f0) rms, times |1/(1 + L)| at 1 MHz.

The drift margin starts from the band and code at lock and asks which code holds the same frequency with the ring scaled by each drift factor. An entry measured at its own supply is taken as it stands, and one given at temperature alone is also moved by the pushing over vcml ±5%. While the code lies within 64 codes of a rail, band tracking moves one band toward that rail, and the integral path settles on the code that the new band needs. The margin is the distance from the final code to the nearer rail, and the case is held when that code lies inside the rails and band tracking has no further move to make.
