"""Block runs of the loop model's parameters at one corner."""

import concurrent.futures
import dataclasses
from pathlib import Path

from . import blocks, model
from .measure import RecordError

UNITS = {"tau1": ("us", 1e6), "c1": ("pF", 1e12), "rin": ("kohm", 1e-3), "gbw1": ("MHz", 1e-6), "swing1": ("V", 1),
         "tau2": ("us", 1e6), "tauz": ("us", 1e6), "gbw2": ("MHz", 1e-6), "swing2": ("V", 1),
         "offset": ("uV", 1e6), "offset_hysteresis": ("uV", 1e6), "idac": ("uA", 1e6), "td": ("ns", 1e9),
         "tp": ("ns", 1e9), "pulse_width": ("ns", 1e9), "sigma_w": ("ps", 1e12), "sigma_w_comparator": ("ps", 1e12),
         "sigma_w_pair": ("ps", 1e12), "noise_density": ("nv_rthz", 1e9), "crossing_slope": ("mv_per_ns", 1e-6),
         "timing_capacitance_a": ("pF", 1e12), "timing_capacitance_b": ("pF", 1e12), "crossing_volts": ("V", 1),
         "crossing_time": ("ns", 1e9)}


def trimmed(header, netlist, folder, vdd, temp, code):
    """The core at the trimmed code, then the pulse generator at the crossing that the core run found."""
    print(f"blocks: trimmed core at {vdd:g} V and {temp:g} C, code {code}", flush=True)
    found = blocks.core(header, netlist, folder / "core", vdd, temp, code)
    print("blocks: pulse generator at its crossing (.noise)", flush=True)
    found.update(blocks.width_jitter(header, netlist, folder / "crossing", vdd, temp, code,
                                     found["crossing_volts"], found["crossing_slope"]))
    return found


def untrimmed(header, netlist, folder, vdd, temp):
    """The integrators, the first integrator's noise and the quantizer, none of which depends on the code."""
    print("blocks: first integrator AC and DC runs", flush=True)
    found = blocks.integ1(header, netlist, folder / "integ1")
    print("blocks: second integrator AC and DC runs", flush=True)
    found.update(blocks.integ2(header, netlist, folder / "integ2"))
    print(f"blocks: first integrator noise with the DAC cells on at {temp:g} C (.noise)", flush=True)
    found.update(blocks.noise_density(header, netlist, folder / "noise", temp))
    print("blocks: quantizer offset", flush=True)
    found.update(blocks.quantizer_offset(header, netlist, folder / "quantizer", vdd))
    return found


def print_parameters(found):
    for name, value in found.items():
        unit, scale = UNITS.get(name, ("", 1))
        label = f"param_{name}_{unit}" if unit else f"param_{name}"
        print(f"{label} = {value * scale:.6g}", flush=True)


def parameters(header, netlist, folder, vdd, temp, code, workers=2):
    """Every model parameter from runs of the blocks at this corner, printed as param_* lines.

    With two workers the trimmed core and its crossing run beside the other blocks.
    """
    folder = Path(folder)
    if workers not in (1, 2):
        raise ValueError(f"the block runs take one or two workers, not {workers}")
    chains = [(trimmed, (header, netlist, folder, vdd, temp, code)), (untrimmed, (header, netlist, folder, vdd, temp))]
    found = {"trim_code": code}
    if workers == 1:
        for chain, arguments in chains:
            found.update(chain(*arguments))
    else:
        # Wait for both chains before a failure is raised, so that no ngspice run outlives the bench.
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            futures = [pool.submit(chain, *arguments) for chain, arguments in chains]
            concurrent.futures.wait(futures)
        for future in futures:
            found.update(future.result())
    print_parameters(found)
    return found


def model_parameters(found):
    """The loop model's parameters from the block runs' figures."""
    names = [field.name for field in dataclasses.fields(model.Parameters) if field.name != "period"]
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"the block runs give no {', '.join(missing)}")
    return model.Parameters(**{name: float(found[name]) for name in names})
