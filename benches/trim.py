#!/usr/bin/env python3
"""Pulse-width trim bench"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from ctdsm import cosim, kit, pulse  # noqa: E402
from ctdsm.measure import RecordError  # noqa: E402

MIDDLE_CODE = 16
SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (-20, 100)


def report(label, found):
    print(f"trim: {label}: width {found['width'] * 1e9:.3f} ns, charge width {found['charge_width'] * 1e9:.3f} ns, "
          f"start delay {found['start_delay'] * 1e9:.2f} ns", flush=True)


def main():
    header, netlist, folder = kit.bench_files("trim")
    folder.mkdir(parents=True, exist_ok=True)
    search_vdd, search_temp = pulse.SEARCH_VDD, pulse.SEARCH_TEMP

    # search by trim_sar co-simulated with the core
    print(f"trim: SAR search by trim_sar on the core at {search_vdd} V and {search_temp} C", flush=True)
    search = cosim.search(header, netlist, folder / "search", search_vdd, search_temp)
    code = search["code"]
    print(f"trim: code {code} after {search['cycles']} cycles, trim_half high from here, width "
          f"{search['width'] * 1e9:.3f} ns in the search's last cycle", flush=True)

    # The width before the trim is the first that the search judges, at the middle code with trim_half low.
    untrimmed = search["judged"][MIDDLE_CODE]
    print(f"trim: untrimmed: width {untrimmed * 1e9:.3f} ns at code {MIDDLE_CODE}, trim_half low", flush=True)

    # trimmed width over supply at 27 C
    supply = {}
    for vdd in SUPPLIES:
        supply[vdd] = pulse.measure(header, netlist, folder / f"supply_{vdd}", vdd, search_temp, code, 1)
        report(f"{vdd} V, {search_temp} C", supply[vdd])

    # trimmed width over temperature at 1.8 V
    drift = {}
    for temp in TEMPERATURES:
        drift[temp] = pulse.measure(header, netlist, folder / f"temp_{temp}", search_vdd, temp, code, 1)
        report(f"{search_vdd} V, {temp} C", drift[temp])

    nominal = supply[search_vdd]
    print(f"code = {code}")
    print(f"code_spare = {min(code, 2 ** pulse.BITS - 1 - code)}")
    print(f"search_cycles = {search['cycles']}")
    print(f"pw_residue_pct = {(nominal['width'] / pulse.TARGET - 1) * 100:.4f}")
    print(f"pw_error_pct = {pulse.worst_error_pct(found['width'] for found in supply.values()):.4f}")
    print(f"pw_untrimmed_error_pct = {pulse.error_pct(untrimmed):.4f}")
    print(f"pw_drift_pct = {pulse.drift_pct([found['width'] for found in drift.values()], nominal['width']):.4f}")
    print(f"pw_ns = {nominal['width'] * 1e9:.4f}")
    print(f"pw_untrimmed_ns = {untrimmed * 1e9:.4f}")
    print(f"pw_search_ns = {search['width'] * 1e9:.4f}")
    print(f"charge_width_ns = {nominal['charge_width'] * 1e9:.4f}")
    for vdd, found in supply.items():
        print(f"pw_{str(vdd).replace('.', 'v')}_ns = {found['width'] * 1e9:.4f}")
        print(f"charge_width_{str(vdd).replace('.', 'v')}_ns = {found['charge_width'] * 1e9:.4f}")
    for temp, found in drift.items():
        name = f"m{-temp}" if temp < 0 else str(temp)
        print(f"pw_{name}c_ns = {found['width'] * 1e9:.4f}")
        print(f"charge_width_{name}c_ns = {found['charge_width'] * 1e9:.4f}")
    print(f"start_delay_ns = {nominal['start_delay'] * 1e9:.4f}")
    print(f"core_supply_ua = {nominal['supply_current'] * 1e6:.3f}")
    print(f"idac_ua = {nominal['dac_current'] * 1e6:.3f}")
    print(f"bench_cpu_s = {kit.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        raise SystemExit(f"trim: {error}") from None
