"""Response of the locked loop to a reference phase step, one reference period a step.

The plant runs with a copy of the logic's manual mode: the saturating accumulator of 10 integer and
10 fraction bits steps by (2 code - 15) gain at each ref edge, and a first-order delta-sigma adds the
fraction's carry to the DAC code. The arithmetic is the loop bench's own accumulate()."""

from dataclasses import dataclass

import numpy as np

from .bench import accumulate
from .plant import NORMAL, Drive, Plant

FRACTION_BITS = 10
PRESET_FRACTION_BITS = 8


@dataclass
class StepRun:
    errors: np.ndarray
    codes: np.ndarray
    dac: np.ndarray
    accumulator: int


def preset(accumulator):
    """DAC preset and its eight-bit fraction, as the logic takes them from a 20-bit accumulator."""
    accumulator = int(accumulator)
    if not 0 <= accumulator < 1024 << FRACTION_BITS:
        raise ValueError(f"accumulator {accumulator} is not 10 integer and 10 fraction bits")
    return accumulator >> FRACTION_BITS, (accumulator & ((1 << FRACTION_BITS) - 1)) >> (FRACTION_BITS - PRESET_FRACTION_BITS)


def step_run(corner, m, trim, gain, band, accumulator, start_error, step, step_cycle, cycles, before=None):
    """Closed loop from START_ERROR at the settled ACCUMULATOR. Ref edges from index STEP_CYCLE on come
    STEP earlier, so that the phase error steps by STEP. BEFORE is the code on the pins ahead of the first
    ref edge, by default the code of a zero error, as after the TVC's reset. The TVC holds its reset
    through the first cycle after a stopped reference, so that cycle's code is the zero error's too."""
    held, fraction = preset(accumulator)
    before = corner.code(0.0) if before is None else int(before)
    plant = Plant(corner, m, start_error=start_error, settled=True)
    plant.dac_filtered = held + fraction / (1 << PRESET_FRACTION_BITS)
    period = plant.ref_period
    p, s = divmod(m, 2)

    errors, codes, dac = [], [], []
    for cycle in range(cycles):
        # the last code passed only sets the accumulator after the run, never a DAC code
        expected, _ = accumulate(codes + [before], before, held, gain, fraction)
        dac.append(int(expected[cycle]))
        plant.ref_period = period - step if cycle + 1 == step_cycle else period
        sense = plant.cycle(Drive(band=band, dac=dac[-1], cp_mode=NORMAL, cp_trim=trim, meas_en=False,
                                  div_rst=False, p=p, s=s))
        errors.append(sense.error)
        codes.append(corner.code(0.0) if cycle == 0 else sense.code)
    _, final = accumulate(codes, before, held, gain, fraction)
    return StepRun(np.array(errors), np.array(codes), np.array(dac), int(final))


def step_response(corner, m, trim, gain, band, accumulator, start_error, step, step_cycle, cycles, before=None):
    """Per-cycle phase errors in s and SAR codes of step_run."""
    run = step_run(corner, m, trim, gain, band, accumulator, start_error, step, step_cycle, cycles, before)
    return run.errors, run.codes
